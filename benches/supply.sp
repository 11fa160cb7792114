Mirnull supply current
* Hold mode at code 716, Cs/Cf = 0.8743, Cp = 10 pF. The analog supply current is averaged over two
* whole periods of integration, P1 and P2 (0.53125 to 1.53125 us).
.param code1=716 code2=716 tswitch=1u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
save i(vdda) i(vrefp) i(vddd)
tran 5n 1.55u 0 1n
meas tran idda avg i(vdda) from=0.53125u to=1.53125u
meas tran iref avg i(vrefp) from=0.53125u to=1.53125u
meas tran iddd avg i(vddd) from=0.53125u to=1.53125u
let idda_ma = -1e3*idda
let iref_ma = -1e3*iref
let iddd_ua = -1e6*iddd
echo "idda_ma = $&idda_ma"
echo "iref_ma = $&iref_ma"
echo "iddd_ua = $&iddd_ua"
.endc
.end
