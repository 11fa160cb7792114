* two hold-mode windows: decisions, latch activity, window outputs and X's drift against VMID_S
* Frame k starts at 31.25 ns + (k - 1) * 9 us. Its latch slot runs 8968.75 to 9031.25 ns after the first
* frame's start, the output is read just before the latch, and DEC_OUT after the frame end.

* LSB at X, an estimate for the drift's bias
* Besides the bridge's capacitors, X carries Cp, its 1 pF pad, about 0.25 pF of wiring and one sampling
* capacitor at a time.
blsbx lsbx 0 v = {0.5*1.25/1024*cf_kit/((1 + ratio + (0.75 - 0.5*test_low)*test)*cf_kit + cp + 1.45p)}

* the sensor's setting, for the model's run over the same windows
bratio ratio_set 0 v = {ratio}
bcp cp_set 0 v = {cp*1e12}

.control
set numdgt=10
save v(lsbx) v(ratio_set) v(cp_set) v(decout) v(xfe.shp) v(xfe.shn) v(vddd) v(vdda) v(sense) v(xfe.vmid_s) v(xfe.xlatch.on)
+ v(xfe.xlatch.op)
tran 5n 18.2u 0 1n
let window_out = v(xfe.shp) - v(xfe.shn)
* The paths sample X against VMID_S, so a drift that both share does not reach the windows.
let x_sampled = v(sense) - v(xfe.vmid_s)

meas tran output_1 find window_out at=8.965u
meas tran output_2 find window_out at=17.965u
meas tran decision_1 find v(decout) at=9.2u
meas tran decision_2 find v(decout) at=18.2u
meas tran on_low_1 min v(xfe.xlatch.on) from=8.97u to=9.03u
meas tran op_low_1 min v(xfe.xlatch.op) from=8.97u to=9.03u
meas tran on_low_2 min v(xfe.xlatch.on) from=17.97u to=18.03u
meas tran op_low_2 min v(xfe.xlatch.op) from=17.97u to=18.03u
meas tran x_start_1 avg x_sampled from=0.53125u to=1.03125u
meas tran x_end_1 avg x_sampled from=8.03125u to=8.53125u
meas tran x_start_2 avg x_sampled from=9.53125u to=10.03125u
meas tran x_end_2 avg x_sampled from=17.03125u to=17.53125u
let vdd = v(vdda)[0]
let lsb_x = v(lsbx)[0]
let vddd = v(vddd)[0]
let ratio = v(ratio_set)[0]
let cp_pf = v(cp_set)[0]

print output_1 output_2 decision_1 decision_2 >> windows.txt
print on_low_1 op_low_1 on_low_2 op_low_2 >> windows.txt
print x_start_1 x_end_1 x_start_2 x_end_2 vdd vddd lsb_x >> windows.txt
print ratio cp_pf >> windows.txt
.endc
