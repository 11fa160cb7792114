Mirnull interferer rejection at 4 MHz
* As the 2.6 MHz bench, with a 1.6 Vpp tone at 4 MHz. A window holds exactly 36 of its cycles, so the
* tone is moved on by 90 deg at 18125 ns, in P0 of window 3, where sin and cos are equal; the two
* window outputs are then its quadrature parts, A = sqrt(w2^2 + w3^2).
.param code1=716 code2=716 tswitch=1u ratio=0.8743 cp=10p ctxs=0 test=0 mode=0 start_code=492 tstart=1
.param tpeak=218.75n tbound=9093.75n tjump=18125n
.include $ROOT/benches/harness.inc
bline line_s 0 v = time < tbound ? 0.2*cos(2*pi*2e6*(time - tpeak)) :
+ 0.8*sin(2*pi*4e6*(time - tbound) + (time < tjump ? 0 : pi/2))

.control
set numdgt=10
save v(xfe.shp) v(xfe.shn)
tran 5n 27.05u
let window_out = v(xfe.shp) - v(xfe.shn)
meas tran carrier find window_out at=8.965u
meas tran tone_first find window_out at=17.965u
meas tran tone_second find window_out at=26.965u
echo carrier_scale 4 > windows.txt
print carrier tone_first tone_second >> windows.txt
.endc
.end
