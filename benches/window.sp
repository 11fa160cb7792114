Mirnull window at codes 714 and 719
* hold mode, Cs/Cf = 0.8743, Cp = 10 pF; the run starts from the operating point at code 714
.param code1=714 code2=719 tswitch=5u ratio=0.8743 cp=10p ctxs=0 test=0 mode=0 start_code=492 tstart=1
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
set numdgt=10
save v(decout) v(xfe.shp) v(xfe.shn) v(vddd)
tran 5n 18.2u
let window_out = v(xfe.shp) - v(xfe.shn)
meas tran first find v(decout) at=9.2u
meas tran second find v(decout) at=18.2u
meas tran output_first find window_out at=8.965u
meas tran output_second find window_out at=17.965u
let half = 0.5*v(vddd)[0]
let up = first gt half
let down = second lt half
let both = up * down
let first_mv = 1e3*output_first
let second_mv = 1e3*output_second
echo "up_714 = $&up"
echo "down_719 = $&down"
echo "decided = $&both"
echo "window_714_mv = $&first_mv"
echo "window_719_mv = $&second_mv"
echo code_first 714 > windows.txt
echo code_second 719 >> windows.txt
print output_first >> windows.txt
print output_second >> windows.txt
.endc
.end
