Mirnull interferer rejection at 2.6 MHz
* Code 716, next to the balance at 716.2. Window 1 carries a 2 MHz carrier of 0.4 Vpp through Cp, with
* its peaks on the s = +-1 samples (ends of slots 2 and 6, the first at 218.75 ns). Windows 2 to 4 carry
* the 1.6 Vpp tone, which starts from zero at 9093.75 ns, where the carrier also crosses zero, and
* advances 0.4 cycles (144 deg) a window. figures.py separates the windows' common DC output from the
* tone and scales the carrier by 4 to 1.6 Vpp.
.param code1=716 code2=716 tswitch=1u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.param tpeak=218.75n tbound=9093.75n
.include $ROOT/benches/harness.inc
bline line_s 0 v = time < tbound ? 0.2*cos(2*pi*2e6*(time - tpeak)) : 0.8*sin(2*pi*2.6e6*(time - tbound))

.control
set numdgt=10
save v(xfe.shp) v(xfe.shn) v(xfe.vocm) v(xfe.o1p) v(xfe.o1n) v(xfe.o2p) v(xfe.o2n) v(xfe.o3p) v(xfe.o3n)
+ v(xfe.o5p) v(xfe.o5n) v(xfe.o6p) v(xfe.o6n) v(xfe.o7p) v(xfe.o7n)
tran 5n 36.05u 0 1n
let window_out = v(xfe.shp) - v(xfe.shn)
meas tran carrier find window_out at=8.965u
meas tran tone_1 find window_out at=17.965u
meas tran tone_2 find window_out at=26.965u
meas tran tone_3 find window_out at=35.965u

* integrator excursions under the tone
let tone = time gt 9.1u
let peak_o1p = vecmax(tone*abs(v(xfe.o1p) - v(xfe.vocm)))
let peak_o1n = vecmax(tone*abs(v(xfe.o1n) - v(xfe.vocm)))
let peak_o2p = vecmax(tone*abs(v(xfe.o2p) - v(xfe.vocm)))
let peak_o2n = vecmax(tone*abs(v(xfe.o2n) - v(xfe.vocm)))
let peak_o3p = vecmax(tone*abs(v(xfe.o3p) - v(xfe.vocm)))
let peak_o3n = vecmax(tone*abs(v(xfe.o3n) - v(xfe.vocm)))
let peak_o5p = vecmax(tone*abs(v(xfe.o5p) - v(xfe.vocm)))
let peak_o5n = vecmax(tone*abs(v(xfe.o5n) - v(xfe.vocm)))
let peak_o6p = vecmax(tone*abs(v(xfe.o6p) - v(xfe.vocm)))
let peak_o6n = vecmax(tone*abs(v(xfe.o6n) - v(xfe.vocm)))
let peak_o7p = vecmax(tone*abs(v(xfe.o7p) - v(xfe.vocm)))
let peak_o7n = vecmax(tone*abs(v(xfe.o7n) - v(xfe.vocm)))

echo carrier_scale 4 > windows.txt
echo phase_step_deg 144 >> windows.txt
print carrier tone_1 tone_2 tone_3 >> windows.txt
print peak_o1p peak_o1n peak_o2p peak_o2n peak_o3p peak_o3n >> windows.txt
print peak_o5p peak_o5n peak_o6p peak_o6n peak_o7p peak_o7n >> windows.txt
.endc
.end
