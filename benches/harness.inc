* whole-circuit harness: supplies, references, clock, control logic and sensor

* solver for the whole circuit
* KLU, because with the sparse solver the operating point fails and silently becomes a transient one.
* rshunt (1 pA per volt on every node) keeps most runs from stopping with 'timestep too small' while
* the taps change; a looser chgtol brings those stops back. Trapezoidal integration costs half of gear
* here.
.option klu method=trap reltol=1e-3 rshunt=1e12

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
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vddd})
rrst rst_s rst 50
vmode mode 0 {mode*vddd}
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
ain [sc9 sc8 sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 mode start rst clk]
+ [dsc9 dsc8 dsc7 dsc6 dsc5 dsc4 dsc3 dsc2 dsc1 dsc0 dci9 dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dmode dstart drst dclk] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2}

* control logic in Icarus
acontrol [dsc9 dsc8 dsc7 dsc6 dsc5 dsc4 dsc3 dsc2 dsc1 dsc0 dci9 dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 ddec dmode dstart drst dclk]
+ [dxfr7 dxfr6 dxfr5 dxfr3 dxfr2 dxfr1 dtopn7 dtopn6 dtopn5 dtopn3 dtopn2 dtopn1 dbotn7 dbotn6 dbotn5 dbotn3 dbotn2 dbotn1
+  dsmp7 dsmp6 dsmp5 dsmp3 dsmp2 dsmp1 dts4 dts3 dts2 dts1 dts0 dph2 dph1n demptyn
+  ddone ddecout dlatch dshare dtrack dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control_cosim.vvp"]

* outputs through 1 kOhm with 0.2 ns edges
* d_cosim reports its outputs only from the first time step on, and reads 0 at the operating point.
* The code lines and the mid tap carry a series preset of their reset value until 0.5 ns, so the
* operating point is taken at the first code in one pass; lines high in reset leave the logic active-low.
abr [dxfr7 dxfr6 dxfr5 dxfr3 dxfr2 dxfr1 dtopn7 dtopn6 dtopn5 dtopn3 dtopn2 dtopn1 dbotn7 dbotn6 dbotn5 dbotn3 dbotn2 dbotn1
+  dsmp7 dsmp6 dsmp5 dsmp3 dsmp2 dsmp1 dts4 dts3 dts2 dts1 dts0 dph2 dph1n demptyn
+  ddone ddecout dlatch dshare dtrack dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [bxfr7 bxfr6 bxfr5 bxfr3 bxfr2 bxfr1 btopn7 btopn6 btopn5 btopn3 btopn2 btopn1 bbotn7 bbotn6 bbotn5 bbotn3 bbotn2 bbotn1
+  bsmp7 bsmp6 bsmp5 bsmp3 bsmp2 bsmp1 bts4 bts3 bts2 bts1 bts0 bph2 bph1n bemptyn
+  done decout blatch bshare btrack bc9 bc8 bc7 bc6 bc5 bc4 bc3 bc2 bc1 bc0] fromlogic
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
vpts2 ts2 pts2 pwl(0 {vddd} 0.5n {vddd} 0.7n 0)
rts1 bts1 ts1 1k
rts0 bts0 ts0 1k
rph2 bph2 ph2 1k
rph1n bph1n ph1n 1k
remptyn bemptyn emptyn 1k
rlatch blatch latch 1k
rshare bshare share 1k
rtrack btrack track 1k
rc9 bc9 pc9 1k
vpc9 c9 pc9 pwl(0 {vddd*bit(code1,9)} 0.5n {vddd*bit(code1,9)} 0.7n 0)
rc8 bc8 pc8 1k
vpc8 c8 pc8 pwl(0 {vddd*bit(code1,8)} 0.5n {vddd*bit(code1,8)} 0.7n 0)
rc7 bc7 pc7 1k
vpc7 c7 pc7 pwl(0 {vddd*bit(code1,7)} 0.5n {vddd*bit(code1,7)} 0.7n 0)
rc6 bc6 pc6 1k
vpc6 c6 pc6 pwl(0 {vddd*bit(code1,6)} 0.5n {vddd*bit(code1,6)} 0.7n 0)
rc5 bc5 pc5 1k
vpc5 c5 pc5 pwl(0 {vddd*bit(code1,5)} 0.5n {vddd*bit(code1,5)} 0.7n 0)
rc4 bc4 pc4 1k
vpc4 c4 pc4 pwl(0 {vddd*bit(code1,4)} 0.5n {vddd*bit(code1,4)} 0.7n 0)
rc3 bc3 pc3 1k
vpc3 c3 pc3 pwl(0 {vddd*bit(code1,3)} 0.5n {vddd*bit(code1,3)} 0.7n 0)
rc2 bc2 pc2 1k
vpc2 c2 pc2 pwl(0 {vddd*bit(code1,2)} 0.5n {vddd*bit(code1,2)} 0.7n 0)
rc1 bc1 pc1 1k
vpc1 c1 pc1 pwl(0 {vddd*bit(code1,1)} 0.5n {vddd*bit(code1,1)} 0.7n 0)
rc0 bc0 pc0 1k
vpc0 c0 pc0 pwl(0 {vddd*bit(code1,0)} 0.5n {vddd*bit(code1,0)} 0.7n 0)

* the analog top
.include $ROOT/circuits/frontend.sp
xfe vdda 0 vddd refp refn sense txs test en dec
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ts0 ts1
+ ts2 ts3 ts4 smp1 smp2 smp3 smp5 smp6 smp7 botn1 botn2 botn3
+ botn5 botn6 botn7 topn1 topn2 topn3 topn5 topn6 topn7 xfr1 xfr2 xfr3
+ xfr5 xfr6 xfr7 ph1n ph2 emptyn track share latch frontend
adec [dec] [ddec] fromanalog
.model fromanalog adc_bridge in_low={vddd/2} in_high={vddd/2}
