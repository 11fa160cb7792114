Mirnull interferer rejection at 4 MHz
* As the 2.6 MHz bench, with a 1.6 Vpp tone at 4 MHz. A window holds exactly 36 of its cycles, so the
* tone's phase is moved on by 90 deg in P0 of window 3 and again in P0 of window 4, where the carrier
* part of the source is long gone; windows 2 to 4 see it at 0, 90 and 180 deg.
.param code1=716 code2=716 tswitch=1u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.param tpeak=218.75n tbound=9093.75n tjump1=18125n tjump2=27125n
.include $ROOT/benches/harness.inc
bline line_s 0 v = time < tbound ? 0.2*cos(2*pi*2e6*(time - tpeak)) :
+ 0.8*sin(2*pi*4e6*(time - tbound) + (time < tjump1 ? 0 : (time < tjump2 ? pi/2 : pi)))

.control
set numdgt=10
save v(xfe.shp) v(xfe.shn)
tran 5n 36.05u 0 1n
let window_out = v(xfe.shp) - v(xfe.shn)
meas tran carrier find window_out at=8.965u
meas tran tone_1 find window_out at=17.965u
meas tran tone_2 find window_out at=26.965u
meas tran tone_3 find window_out at=35.965u
echo carrier_scale 4 > windows.txt
print carrier tone_1 tone_2 tone_3 >> windows.txt
.endc
.end
