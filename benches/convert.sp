Mirnull convert mode, first step of the walk
* Cs/Cf = 0.8743 (balance near code 716), Cp = 10 pF. START is high through reset, so the first frame
* runs at the start code 492 after reset. Its decision must be DEC = 1, code below the balance, and the
* code must step up by 64 to 556 at the frame end.
.param code1=492 code2=492 tswitch=1u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=1 start_code=492 tstart=5n polarity=0 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
save v(vddd) v(decout) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5n 9.3u 0 1n
let high = 0.5*v(vddd)[0]
meas tran first find v(decout) at=9.2u
let decision = first gt high
let code_now = 0
let weight = 512
foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
  meas tran level find v($bit) at=9.2u
  let code_now = code_now + weight*(level gt high)
  let weight = weight/2
end
echo "first_decision = $&decision"
echo "next_code = $&code_now"
.endc
.end
