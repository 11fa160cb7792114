* whole-circuit harness: supplies, references, clock, control logic and sensor

* solver for the whole circuit
* KLU, because with the sparse solver the operating point fails and silently becomes a transient one.
* chgtol 1e-15 lets the truncation error follow the logic's gate charges of a few fC. With the default
* of 1e-14 a time step could cross a whole edge of a tap or CMFB gate chain, Newton failed there, and
* any failure whose iterate ran away to NaN stopped the run (design notes). rshunt is 1 pA per volt on
* every node. Trapezoidal integration costs half of gear here.
* Every deck that includes this harness must give its tran a 1 ns step limit (tran 5n T 0 1n). Without
* it every run at ff_cold stopped with 'timestep too small' in its second window, where one step
* crossed a whole gate edge and the iterate ran away to NaN.
.option klu method=trap reltol=1e-3 rshunt=1e12 chgtol=1e-15

* supplies and references through their source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
cdda vdda 0 10n
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
cddd vddd 0 10n
vrefp refp_s 0 1.75
rrefp refp_s refp 10
vrefn refn_s 0 0.5
rrefn refn_s refn 10
ven en_s 0 {vdd}
ren en_s en 1k
vtest test_s 0 {test*vdd}
rtest test_s test 1k

* sensor, pins and line; Cs is the ratio times Cf as the kit gives it at this corner
.param cf_kit = {20*(cap_carea*8.1*8.1 + 40e-18*2*(8.1+8.1))}
cs txs sense {ratio*cf_kit + 1e-18} tc1=3.6e-6 tc2=2e-9   $ the kit's MIM coefficients, as Cf has
ctxs txs 0 {ctxs + 1e-18}
cp sense line {cp}
rline line_s line 50

* clock, 16 MHz, first rising edge at 31.25 ns
vclk clk_s 0 pulse(0 {vddd} 31.25n 0.2n 0.2n 31.05n 62.5n)
rclk clk_s clk 50

* control inputs: hold mode, CODE_IN moves from code1 to code2 at tswitch
* Every deck sets test_low (the low test setting), polarity and chop itself, because a default here
* would override the deck's.
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vddd})
rrst rst_s rst 50
vmode mode 0 {mode*vddd}
vtestlow testlow 0 {test_low*vddd}
vpolarity polarity 0 {polarity*vddd}
vchop chop 0 {chop*vddd}
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.2n} {vddd} {tstart+100n} {vddd} {tstart+100.2n} 0)
.func bit(c, i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
vci9 ci9 0 pwl(0 {vddd*bit(code1,9)} {tswitch} {vddd*bit(code1,9)} {tswitch+0.2n} {vddd*bit(code2,9)})
vci8 ci8 0 pwl(0 {vddd*bit(code1,8)} {tswitch} {vddd*bit(code1,8)} {tswitch+0.2n} {vddd*bit(code2,8)})
vci7 ci7 0 pwl(0 {vddd*bit(code1,7)} {tswitch} {vddd*bit(code1,7)} {tswitch+0.2n} {vddd*bit(code2,7)})
vci6 ci6 0 pwl(0 {vddd*bit(code1,6)} {tswitch} {vddd*bit(code1,6)} {tswitch+0.2n} {vddd*bit(code2,6)})
vci5 ci5 0 pwl(0 {vddd*bit(code1,5)} {tswitch} {vddd*bit(code1,5)} {tswitch+0.2n} {vddd*bit(code2,5)})
vci4 ci4 0 pwl(0 {vddd*bit(code1,4)} {tswitch} {vddd*bit(code1,4)} {tswitch+0.2n} {vddd*bit(code2,4)})
vci3 ci3 0 pwl(0 {vddd*bit(code1,3)} {tswitch} {vddd*bit(code1,3)} {tswitch+0.2n} {vddd*bit(code2,3)})
vci2 ci2 0 pwl(0 {vddd*bit(code1,2)} {tswitch} {vddd*bit(code1,2)} {tswitch+0.2n} {vddd*bit(code2,2)})
vci1 ci1 0 pwl(0 {vddd*bit(code1,1)} {tswitch} {vddd*bit(code1,1)} {tswitch+0.2n} {vddd*bit(code2,1)})
vci0 ci0 0 pwl(0 {vddd*bit(code1,0)} {tswitch} {vddd*bit(code1,0)} {tswitch+0.2n} {vddd*bit(code2,0)})
vsc9 sc9 0 {vddd*bit(start_code,9)}
vsc8 sc8 0 {vddd*bit(start_code,8)}
vsc7 sc7 0 {vddd*bit(start_code,7)}
vsc6 sc6 0 {vddd*bit(start_code,6)}
vsc5 sc5 0 {vddd*bit(start_code,5)}
vsc4 sc4 0 {vddd*bit(start_code,4)}
vsc3 sc3 0 {vddd*bit(start_code,3)}
vsc2 sc2 0 {vddd*bit(start_code,2)}
vsc1 sc1 0 {vddd*bit(start_code,1)}
vsc0 sc0 0 {vddd*bit(start_code,0)}
ain [chop polarity testlow sc9 sc8 sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 mode start rst clk]
+ [dchop dpolarity dtestlow dsc9 dsc8 dsc7 dsc6 dsc5 dsc4 dsc3 dsc2 dsc1 dsc0 dci9 dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dmode dstart drst dclk] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2}

* control logic in Icarus
* The outputs follow the inputs by 5 ns, which is not less than the longest step of the benches (tran 5n).
* With a shorter delay d_cosim finds outputs already due inside a finished step and cuts the step. The
* step after the cut can end one rounding error past the bridges' breakpoint; ngspice then drops the
* breakpoint, crosses the 0.2 ns edges of a dozen lines in one 1.3 ns step, and the failed Newton
* iteration leaves NaN as the start of every retry, so the run stops with 'timestep too small'.
acontrol [dchop dpolarity dtestlow dsc9 dsc8 dsc7 dsc6 dsc5 dsc4 dsc3 dsc2 dsc1 dsc0 dci9 dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 ddec dmode dstart drst dclk]
+ [dxfr7 dxfr6 dxfr5 dxfr3 dxfr2 dxfr1 dtopn7 dtopn6 dtopn5 dtopn3 dtopn2 dtopn1 dbotn7 dbotn6 dbotn5 dbotn3 dbotn2 dbotn1
+  dsmp7 dsmp6 dsmp5 dsmp3 dsmp2 dsmp1 dts4 dts3 dts2 dts1 dts0 dph2 dph1n demptyn
+  dlow ddone ddecout dlatch dshare dtrack dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dxfr7b dxfr6b dxfr5b dxfr3b dxfr2b dxfr1b dtopn7b dtopn6b dtopn5b dtopn3b dtopn2b dtopn1b dbotn7b dbotn6b dbotn5b dbotn3b dbotn2b dbotn1b
+  dsmp7b dsmp6b dsmp5b dsmp3b dsmp2b dsmp1b dts4b dts3b dts2b dts1b dts0b dph2b dph1nb demptynb
+  dlowb dlatchb dshareb dtrackb dc9b dc8b dc7b dc6b dc5b dc4b dc3b dc2b dc1b dc0b] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control_cosim.vvp"] delay=5n

* outputs through 1 kOhm with 0.2 ns edges
* d_cosim reports its outputs only from the first time step on, and reads 0 at the operating point.
* The code lines, the mid tap and the test setting carry a series preset of their reset value until
* 4.5 ns, just before the logic's first report at 5 ns, so the operating point is taken at the first
* code in one pass; lines high in reset leave the logic active-low.
abr [dxfr7 dxfr6 dxfr5 dxfr3 dxfr2 dxfr1 dtopn7 dtopn6 dtopn5 dtopn3 dtopn2 dtopn1 dbotn7 dbotn6 dbotn5 dbotn3 dbotn2 dbotn1
+  dsmp7 dsmp6 dsmp5 dsmp3 dsmp2 dsmp1 dts4 dts3 dts2 dts1 dts0 dph2 dph1n demptyn
+  dlow ddone ddecout dlatch dshare dtrack dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [bxfr7 bxfr6 bxfr5 bxfr3 bxfr2 bxfr1 btopn7 btopn6 btopn5 btopn3 btopn2 btopn1 bbotn7 bbotn6 bbotn5 bbotn3 bbotn2 bbotn1
+  bsmp7 bsmp6 bsmp5 bsmp3 bsmp2 bsmp1 bts4 bts3 bts2 bts1 bts0 bph2 bph1n bemptyn
+  blow done decout blatch bshare btrack bc9 bc8 bc7 bc6 bc5 bc4 bc3 bc2 bc1 bc0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n
rxfr7 bxfr7 xfr7 1k
rxfr6 bxfr6 xfr6 1k
rxfr5 bxfr5 xfr5 1k
rxfr3 bxfr3 xfr3 1k
rxfr2 bxfr2 xfr2 1k
rxfr1 bxfr1 xfr1 1k
rtopn7 btopn7 topn7 1k
rtopn6 btopn6 topn6 1k
rtopn5 btopn5 topn5 1k
rtopn3 btopn3 topn3 1k
rtopn2 btopn2 topn2 1k
rtopn1 btopn1 topn1 1k
rbotn7 bbotn7 botn7 1k
rbotn6 bbotn6 botn6 1k
rbotn5 bbotn5 botn5 1k
rbotn3 bbotn3 botn3 1k
rbotn2 bbotn2 botn2 1k
rbotn1 bbotn1 botn1 1k
rsmp7 bsmp7 smp7 1k
rsmp6 bsmp6 smp6 1k
rsmp5 bsmp5 smp5 1k
rsmp3 bsmp3 smp3 1k
rsmp2 bsmp2 smp2 1k
rsmp1 bsmp1 smp1 1k
rts4 bts4 ts4 1k
rts3 bts3 ts3 1k
rts2 bts2 pts2 1k
vpts2 ts2 pts2 pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rts1 bts1 ts1 1k
rts0 bts0 ts0 1k
rph2 bph2 ph2 1k
rph1n bph1n ph1n 1k
remptyn bemptyn emptyn 1k
rlatch blatch latch 1k
rshare bshare share 1k
rtrack btrack track 1k
rc9 bc9 pc9 1k
vpc9 c9 pc9 pwl(0 {vddd*bit(code1,9)} 4.5n {vddd*bit(code1,9)} 4.7n 0)
rc8 bc8 pc8 1k
vpc8 c8 pc8 pwl(0 {vddd*bit(code1,8)} 4.5n {vddd*bit(code1,8)} 4.7n 0)
rc7 bc7 pc7 1k
vpc7 c7 pc7 pwl(0 {vddd*bit(code1,7)} 4.5n {vddd*bit(code1,7)} 4.7n 0)
rc6 bc6 pc6 1k
vpc6 c6 pc6 pwl(0 {vddd*bit(code1,6)} 4.5n {vddd*bit(code1,6)} 4.7n 0)
rc5 bc5 pc5 1k
vpc5 c5 pc5 pwl(0 {vddd*bit(code1,5)} 4.5n {vddd*bit(code1,5)} 4.7n 0)
rc4 bc4 pc4 1k
vpc4 c4 pc4 pwl(0 {vddd*bit(code1,4)} 4.5n {vddd*bit(code1,4)} 4.7n 0)
rc3 bc3 pc3 1k
vpc3 c3 pc3 pwl(0 {vddd*bit(code1,3)} 4.5n {vddd*bit(code1,3)} 4.7n 0)
rc2 bc2 pc2 1k
vpc2 c2 pc2 pwl(0 {vddd*bit(code1,2)} 4.5n {vddd*bit(code1,2)} 4.7n 0)
rc1 bc1 pc1 1k
vpc1 c1 pc1 pwl(0 {vddd*bit(code1,1)} 4.5n {vddd*bit(code1,1)} 4.7n 0)
rc0 bc0 pc0 1k
vpc0 c0 pc0 pwl(0 {vddd*bit(code1,0)} 4.5n {vddd*bit(code1,0)} 4.7n 0)
rlow blow plow 1k
vplow low plow pwl(0 {vddd*test_low} 4.5n {vddd*test_low} 4.7n 0)

* complements of the same lines, for the level shifters' second inputs
* Each carries a preset of its reset value like the code lines, so that no level shifter sees both
* inputs low at the operating point, where its latch would have no defined state. The mid tap's
* complement is low in reset and needs none.
abrb [dxfr7b dxfr6b dxfr5b dxfr3b dxfr2b dxfr1b dtopn7b dtopn6b dtopn5b dtopn3b dtopn2b dtopn1b dbotn7b dbotn6b dbotn5b dbotn3b
+  dbotn2b dbotn1b dsmp7b dsmp6b dsmp5b dsmp3b dsmp2b dsmp1b dts4b dts3b dts2b dts1b dts0b dph2b dph1nb demptynb
+  dlowb dlatchb dshareb dtrackb dc9b dc8b dc7b dc6b dc5b dc4b dc3b dc2b dc1b dc0b]
+ [bxfr7b bxfr6b bxfr5b bxfr3b bxfr2b bxfr1b btopn7b btopn6b btopn5b btopn3b btopn2b btopn1b bbotn7b bbotn6b bbotn5b bbotn3b
+  bbotn2b bbotn1b bsmp7b bsmp6b bsmp5b bsmp3b bsmp2b bsmp1b bts4b bts3b bts2b bts1b bts0b bph2b bph1nb bemptynb
+  blowb blatchb bshareb btrackb bc9b bc8b bc7b bc6b bc5b bc4b bc3b bc2b bc1b bc0b] fromlogic
rxfr7b bxfr7b pxfr7b 1k
vxfr7b xfr7b pxfr7b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rxfr6b bxfr6b pxfr6b 1k
vxfr6b xfr6b pxfr6b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rxfr5b bxfr5b pxfr5b 1k
vxfr5b xfr5b pxfr5b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rxfr3b bxfr3b pxfr3b 1k
vxfr3b xfr3b pxfr3b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rxfr2b bxfr2b pxfr2b 1k
vxfr2b xfr2b pxfr2b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rxfr1b bxfr1b pxfr1b 1k
vxfr1b xfr1b pxfr1b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn7b btopn7b ptopn7b 1k
vtopn7b topn7b ptopn7b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn6b btopn6b ptopn6b 1k
vtopn6b topn6b ptopn6b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn5b btopn5b ptopn5b 1k
vtopn5b topn5b ptopn5b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn3b btopn3b ptopn3b 1k
vtopn3b topn3b ptopn3b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn2b btopn2b ptopn2b 1k
vtopn2b topn2b ptopn2b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtopn1b btopn1b ptopn1b 1k
vtopn1b topn1b ptopn1b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn7b bbotn7b pbotn7b 1k
vbotn7b botn7b pbotn7b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn6b bbotn6b pbotn6b 1k
vbotn6b botn6b pbotn6b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn5b bbotn5b pbotn5b 1k
vbotn5b botn5b pbotn5b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn3b bbotn3b pbotn3b 1k
vbotn3b botn3b pbotn3b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn2b bbotn2b pbotn2b 1k
vbotn2b botn2b pbotn2b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rbotn1b bbotn1b pbotn1b 1k
vbotn1b botn1b pbotn1b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp7b bsmp7b psmp7b 1k
vsmp7b smp7b psmp7b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp6b bsmp6b psmp6b 1k
vsmp6b smp6b psmp6b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp5b bsmp5b psmp5b 1k
vsmp5b smp5b psmp5b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp3b bsmp3b psmp3b 1k
vsmp3b smp3b psmp3b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp2b bsmp2b psmp2b 1k
vsmp2b smp2b psmp2b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rsmp1b bsmp1b psmp1b 1k
vsmp1b smp1b psmp1b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rts4b bts4b pts4b 1k
vts4b ts4b pts4b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rts3b bts3b pts3b 1k
vts3b ts3b pts3b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rts2b bts2b ts2b 1k
rts1b bts1b pts1b 1k
vts1b ts1b pts1b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rts0b bts0b pts0b 1k
vts0b ts0b pts0b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rph2b bph2b pph2b 1k
vph2b ph2b pph2b pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rph1nb bph1nb pph1nb 1k
vph1nb ph1nb pph1nb pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
remptynb bemptynb pemptynb 1k
vemptynb emptynb pemptynb pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rlatchb blatchb platchb 1k
vlatchb latchb platchb pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rshareb bshareb pshareb 1k
vshareb shareb pshareb pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rtrackb btrackb ptrackb 1k
vtrackb trackb ptrackb pwl(0 {vddd} 4.5n {vddd} 4.7n 0)
rc9b bc9b pc9b 1k
vc9b c9b pc9b pwl(0 {vddd*(1-bit(code1,9))} 4.5n {vddd*(1-bit(code1,9))} 4.7n 0)
rc8b bc8b pc8b 1k
vc8b c8b pc8b pwl(0 {vddd*(1-bit(code1,8))} 4.5n {vddd*(1-bit(code1,8))} 4.7n 0)
rc7b bc7b pc7b 1k
vc7b c7b pc7b pwl(0 {vddd*(1-bit(code1,7))} 4.5n {vddd*(1-bit(code1,7))} 4.7n 0)
rc6b bc6b pc6b 1k
vc6b c6b pc6b pwl(0 {vddd*(1-bit(code1,6))} 4.5n {vddd*(1-bit(code1,6))} 4.7n 0)
rc5b bc5b pc5b 1k
vc5b c5b pc5b pwl(0 {vddd*(1-bit(code1,5))} 4.5n {vddd*(1-bit(code1,5))} 4.7n 0)
rc4b bc4b pc4b 1k
vc4b c4b pc4b pwl(0 {vddd*(1-bit(code1,4))} 4.5n {vddd*(1-bit(code1,4))} 4.7n 0)
rc3b bc3b pc3b 1k
vc3b c3b pc3b pwl(0 {vddd*(1-bit(code1,3))} 4.5n {vddd*(1-bit(code1,3))} 4.7n 0)
rc2b bc2b pc2b 1k
vc2b c2b pc2b pwl(0 {vddd*(1-bit(code1,2))} 4.5n {vddd*(1-bit(code1,2))} 4.7n 0)
rc1b bc1b pc1b 1k
vc1b c1b pc1b pwl(0 {vddd*(1-bit(code1,1))} 4.5n {vddd*(1-bit(code1,1))} 4.7n 0)
rc0b bc0b pc0b 1k
vc0b c0b pc0b pwl(0 {vddd*(1-bit(code1,0))} 4.5n {vddd*(1-bit(code1,0))} 4.7n 0)
rlowb blowb plowb 1k
vplowb lowb plowb pwl(0 {vddd*(1-test_low)} 4.5n {vddd*(1-test_low)} 4.7n 0)

* the analog top
.include $ROOT/circuits/frontend.sp
xfe vdda 0 vddd refp refn sense txs test en dec
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ts0 ts1
+ ts2 ts3 ts4 smp1 smp2 smp3 smp5 smp6 smp7 botn1 botn2 botn3
+ botn5 botn6 botn7 topn1 topn2 topn3 topn5 topn6 topn7 xfr1 xfr2 xfr3
+ xfr5 xfr6 xfr7 ph1n ph2 emptyn track share latch
+ c9b c8b c7b c6b c5b c4b c3b c2b c1b c0b ts0b ts1b
+ ts2b ts3b ts4b smp1b smp2b smp3b smp5b smp6b smp7b botn1b botn2b botn3b
+ botn5b botn6b botn7b topn1b topn2b topn3b topn5b topn6b topn7b xfr1b xfr2b xfr3b
+ xfr5b xfr6b xfr7b ph1nb ph2b emptynb trackb shareb latchb low lowb
+ frontend
adec [dec] [ddec] fromanalog
.model fromanalog adc_bridge in_low={vddd/2} in_high={vddd/2}
