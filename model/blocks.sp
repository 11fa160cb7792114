* Block runs for the real-number model, each block on its own in one part
* Parts 1 to 5 are the offset bench's fixtures (latch, preamplifier, DAC buffer, path and share),
* which the driver reads in ahead of this file; parts 3 and 4 add their own devices here. ngspice
* draws the mismatch of every device in every .if branch, taken or not, in the order of the deck, so
* each device keeps its draw whichever part runs, and the fixtures draw as in the offset bench.
.param part=1 step=0 periods=1 xstep=0
.param ratio=0.8743

* chgtol as in the whole-circuit harness, because the path's switch charges are a few fC against
* the default of 10 fC
.option chgtol=1e-15

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vmids vmids 0 1.0
vmidr vmidr 0 1.0
vx x 0 pwl(0 1.0 375n 1.0 375.2n {1.0+xstep})
vocm vocm 0 1.5

* kit capacitance of a square cap_cmim of side a (um) and its temperature factor
.func cmim(a) {cap_carea*a*a + 40e-18*4*a}
.param cf_kit = {20*cmim(8.1)}
.func ctemp(t) {1 + 3.6e-6*(t - 27) + 2e-9*(t - 27)**2}

* reference ladder beside the DAC buffer, with 1 uA into one mid tap at a time for its Thevenin
* resistance
.if (part == 3)
vrefp7 refps7 0 1.75
rrefp7 refps7 refp7 10
vrefn7 refns7 0 0.5
rrefn7 refns7 refn7 10
iinjs vss vmid_s 0
iinjr vss vmid_r 0
iinjx vss vmid_x 0
xref vdd vss refp7 refn7 l0 l1 l2 l3 l4 vmid_s vmid_r vmid_x vocm7 refladder
bcs ref_cs 0 v = {cmim(82)}*ctemp(temper)
bcr ref_cr 0 v = {cmim(115)}*ctemp(temper)
bcx ref_cx 0 v = {cmim(115)}*ctemp(temper)
.endif

* two more paths on the offset bench's path drive: the 7-unit connection on a stepped X of its own,
* and a 10-unit one on a steady X for the charges, each with its own VMID_S
* With these two, the shared lines carry two paths more than the chip's six.
.if (part == 4)
vmids7 vmids7 0 1.0
vx7 x7 0 pwl(0 1.0 375n 1.0 375.2n {1.0+xstep})
vmidsq vmidsq 0 1.0
vxq xq 0 1.0

* 7-unit path on X, EXT to VOCM
rsamp7 samps samp7 1k
rsampb7 sampbs sampb7 1k
rbotn7 botns botn7 1k
rbotnb7 botnbs botnb7 1k
rtopn7 topns topn7 1k
rtopnb7 topnbs topnb7 1k
rxfer7 xfers xfer7 1k
rxferb7 xferbs xferb7 1k
xlssamp7 vdd vss samp7 sampb7 hsamp7 lsup
xlsbotn7 vdd vss botn7 botnb7 hbotn7 bot7 lsup_bare
xlstopn7 vdd vss topn7 topnb7 htopn7 top7 lsup_bare
xlsxfer7 vdd vss xfer7 xferb7 hxfer7 hxferb7 lsup_bare
xdrive7 vdd vss hsamp7 hxferb7 top7 bot7 sd7 sdb7 xf7 topb7 botb7 phases_path
iab7 iba7 vss 10u
xpath7 vdd vss iba7 x7 vmids7 vmidr vocm bop bon vocm vocm sd7 sdb7 bot7 botb7 top7 topb7 xf7 emp empb
+ cm1 cm1b cm2 cm2b path
xshp7 bop vss cap_cmim w=25.77u l=25.77u
xshn7 bon vss cap_cmim w=25.77u l=25.77u

* 10-unit path on the steady X
rsampq samps sampq 1k
rsampbq sampbs sampbq 1k
rbotnq botns botnq 1k
rbotnbq botnbs botnbq 1k
rtopnq topns topnq 1k
rtopnbq topnbs topnbq 1k
rxferq xfers xferq 1k
rxferbq xferbs xferbq 1k
xlssampq vdd vss sampq sampbq hsampq lsup
xlsbotnq vdd vss botnq botnbq hbotnq botq lsup_bare
xlstopnq vdd vss topnq topnbq htopnq topq lsup_bare
xlsxferq vdd vss xferq xferbq hxferq hxferbq lsup_bare
xdriveq vdd vss hsampq hxferbq topq botq sdq sdbq xfq topbq botbq phases_path
iabq ibaq vss 10u
xpathq vdd vss ibaq xq vmidsq vmidr vocm cop con cop con sdq sdbq botq botbq topq topbq xfq emp empb
+ cm1 cm1b cm2 cm2b path
xshpq cop vss cap_cmim w=25.77u l=25.77u
xshnq con vss cap_cmim w=25.77u l=25.77u
.endif

* DAC alone, every bit from a source at VDD level, named by its weight
.if (part == 6)
vrefp6 refps6 0 1.75
rrefp6 refps6 refp6 10
vrefn6 refns6 0 0.5
rrefn6 refns6 refn6 10
vd512 d512s 0 0
vd256 d256s 0 0
vd128 d128s 0 0
vd64 d64s 0 0
vd32 d32s 0 0
vd16 d16s 0 0
vd8 d8s 0 0
vd4 d4s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vdb512 db512s 0 {vdd}
vdb256 db256s 0 {vdd}
vdb128 db128s 0 {vdd}
vdb64 db64s 0 {vdd}
vdb32 db32s 0 {vdd}
vdb16 db16s 0 {vdd}
vdb8 db8s 0 {vdd}
vdb4 db4s 0 {vdd}
vdb2 db2s 0 {vdd}
vdb1 db1s 0 {vdd}
rd512 d512s d512 1k
rd256 d256s d256 1k
rd128 d128s d128 1k
rd64 d64s d64 1k
rd32 d32s d32 1k
rd16 d16s d16 1k
rd8 d8s d8 1k
rd4 d4s d4 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rdb512 db512s db512 1k
rdb256 db256s db256 1k
rdb128 db128s db128 1k
rdb64 db64s db64 1k
rdb32 db32s db32 1k
rdb16 db16s db16 1k
rdb8 db8s db8 1k
rdb4 db4s db4 1k
rdb2 db2s db2 1k
rdb1 db1s db1 1k
xdac vdd vss refp6 refn6 d512 d256 d128 d64 d32 d16 d8 d4 d2 d1
+ db512 db256 db128 db64 db32 db16 db8 db4 db2 db1 vd6 dac
.endif

* bridge in normal mode with X 0.1 V above VMID_X, and the kit's capacitances at this corner
.if (part == 7)
vxb xb 0 1.1
vmidxb midxb 0 1.0
vtx1b tx1b 0 1.0
vtx2b tx2b 0 1.0
vtestb testbs 0 0
vtestbb testbbs 0 {vdd}
rtestb testbs testb 1k
rtestbb testbbs testbb 1k
xbrb vdd vss tx1b tx2b xb txsb testb testbb midxb testb testbb bridge
ctxsb txsb vss 1p                                    $ pad and ESD estimate
bcf cf 0 v = {cf_kit}*ctemp(temper)
bcts cts 0 v = {5*cmim(8.1)}*ctemp(temper)
bctl ctl 0 v = {10*cmim(8.1)}*ctemp(temper)
bcu cu 0 v = {cmim(11.5)}*ctemp(temper)
bcsh csh 0 v = {cmim(25.77)}*ctemp(temper)
bcint cint 0 v = {cmim(11.5)}*ctemp(temper)
btemp tempk 0 v = temper + 273.15

.endif

* both transmitters in normal mode on an estimate of X, TX2 at code 716
* The tap selects come straight from sources, so each tap makes at its slot's start, about 8.7 ns
* earlier against the sample than behind the phases block's break-before-make delays.
.if (part == 8)
vrefp9 refps9 0 1.75
rrefp9 refps9 refp9 10
vrefn9 refns9 0 0.5
rrefn9 refns9 refn9 10
xref9 vdd vss refp9 refn9 l0 l1 l2 l3 l4 vmid_s9 vmid_r9 vmid_x9 vocm9 refladder
cw_l0 l0 vss 0.036p
cw_l1 l1 vss 0.036p
cw_l2 l2 vss 0.036p
cw_l3 l3 vss 0.036p
cw_l4 l4 vss 0.036p
cw_vmid_x vmid_x9 vss 0.005p

* tap selects, slot k on L2 L3 L4 L3 L2 L1 L0 L1, two periods from the mid tap
vts0 ts0s 0 pwl(0 0 375n 0 375.2n {vdd} 437.5n {vdd} 437.7n 0 875n 0 875.2n {vdd} 937.5n {vdd} 937.7n 0)
vts1 ts1s 0 pwl(0 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0 437.5n 0 437.7n {vdd} 500n {vdd} 500.2n 0
+ 812.5n 0 812.7n {vdd} 875n {vdd} 875.2n 0 937.5n 0 937.7n {vdd})
vts2 ts2s 0 pwl(0 {vdd} 62.5n {vdd} 62.7n 0 250n 0 250.2n {vdd} 312.5n {vdd} 312.7n 0 500n 0 500.2n {vdd}
+ 562.5n {vdd} 562.7n 0 750n 0 750.2n {vdd} 812.5n {vdd} 812.7n 0)
vts3 ts3s 0 pwl(0 0 62.5n 0 62.7n {vdd} 125n {vdd} 125.2n 0 187.5n 0 187.7n {vdd} 250n {vdd} 250.2n 0
+ 562.5n 0 562.7n {vdd} 625n {vdd} 625.2n 0 687.5n 0 687.7n {vdd} 750n {vdd} 750.2n 0)
vts4 ts4s 0 pwl(0 0 125n 0 125.2n {vdd} 187.5n {vdd} 187.7n 0 625n 0 625.2n {vdd} 687.5n {vdd} 687.7n 0)
btsb0 tsb0s 0 v=v(vdd)-v(ts0s)
btsb1 tsb1s 0 v=v(vdd)-v(ts1s)
btsb2 tsb2s 0 v=v(vdd)-v(ts2s)
btsb3 tsb3s 0 v=v(vdd)-v(ts3s)
btsb4 tsb4s 0 v=v(vdd)-v(ts4s)
rts0 ts0s s0 1k
rts1 ts1s s1 1k
rts2 ts2s s2 1k
rts3 ts3s s3 1k
rts4 ts4s s4 1k
rtsb0 tsb0s sb0 1k
rtsb1 tsb1s sb1 1k
rtsb2 tsb2s sb2 1k
rtsb3 tsb3s sb3 1k
rtsb4 tsb4s sb4 1k
cw_s0 s0 vss 0.004p
cw_s1 s1 vss 0.004p
cw_s2 s2 vss 0.004p
cw_s3 s3 vss 0.004p
cw_s4 s4 vss 0.004p
cw_sb0 sb0 vss 0.004p
cw_sb1 sb1 vss 0.004p
cw_sb2 sb2 vss 0.004p
cw_sb3 sb3 vss 0.004p
cw_sb4 sb4 vss 0.004p

* transmitter 1
ib9a ib9a vss 10u
xmux1 vdd vss l0 l1 l2 l3 l4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx1in txmux
xbuf1 vdd vss ib9a tx1in tx1 txbuf
cw_tx1in tx1in vss 0.021p
cw_tx1 tx1 vss 0.003p

* transmitter 2 behind the DAC buffer and its ladder, taps in reverse order
ib9b ib9b vss 10u
ib9d ib9d vss 10u
vdac9 vds9 0 {0.5 + 716*1.25/1024}
rdac9 vds9 vd9 1k
xdbuf9 vdd vss ib9d vd9 vdb9 dacbuf
xlad9 vdd vss vdb9 refn9 t0 t1 t2 t3 t4 tx2ladder
xmux2 vdd vss t4 t3 t2 t1 t0 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx2in txmux
xbuf2 vdd vss ib9b tx2in tx2 txbuf
cw_vd vd9 vss 0.043p
cw_vdb vdb9 vss 0.002p
cw_t0 t0 vss 0.013p
cw_t1 t1 vss 0.013p
cw_t2 t2 vss 0.013p
cw_t3 t3 vss 0.013p
cw_t4 t4 vss 0.013p
cw_tx2in tx2in vss 0.018p
cw_tx2 tx2 vss 0.010p

* bridge in normal mode, sensor and an estimate of the rest of X
vtest9 tests9 0 0
vtestb9 testbs9 0 {vdd}
rtest9 tests9 test9 1k
rtestb9 testbs9 testb9 1k
xbr9 vdd vss tx1 tx2 x9 txs test9 testb9 vmid_x9 test9 testb9 bridge
ctxs txs vss 1p                                      $ pad and ESD estimate
cs9 txs x9 {ratio*cf_kit + 1e-18} tc1=3.6e-6 tc2=2e-9  $ sensor, the kit's MIM coefficients as Cf has
vxest xest 0 1.0
cxest x9 xest 14p                                    $ Cp, the sense pad, the wiring and the samplers
.endif

* OTA for its noise, open loop with its inputs straight from sources
* PH1 holds the CMFB refresh capacitor's plates, which would float otherwise, and PH2 keeps those
* switches away from the outputs and CMN. The CMFB has no DC path, so 20 kOhm loads to VOCM hold the
* output common mode; their noise adds about 2% to the input-referred spectrum.
.if (part == 9)
vocm10 vocm10 0 1.5
vcm10 cm10 0 1.0
vin10 in10 cm10 0 ac 1
ia10 iba10 vss 10u
xota vdd vss iba10 in10 cm10 op10 on10 vocm10 vdd vss vss vdd ota
xrlp op10 vocm10 vss rhigh w=0.5u l=7.36u b=0             $ about 20 kOhm
xrln on10 vocm10 vss rhigh w=0.5u l=7.36u b=0

* integrating load of each output: its share capacitor, the wire, and Cint in series with Cu and
* about 1.2 pF of OTA input (0.82 pF)
xshp10 op10 vss cap_cmim w=25.77u l=25.77u
xshn10 on10 vss cap_cmim w=25.77u l=25.77u
cw_op10 op10 vss 0.187p
cw_on10 on10 vss 0.187p
xcip10 op10 vss cap_cmim w=23.3u l=23.3u
xcin10 on10 vss cap_cmim w=23.3u l=23.3u

.endif

* preamplifier in its amplifying phase, inputs straight from sources
.if (part == 10)
vocm11 vocm11 0 1.5
vin11 in11 0 1.5 ac 1
vref11 ref11 0 1.5
ipb11 ibp11 vss 10u
xpre11 vdd vss ibp11 vocm11 in11 ref11 pop11 pon11 vss vdd preamp
xpload11 vdd vss pop11 pon11 vss q11 qb11 latch

.endif


.control
set num_threads=1

* latch threshold by bisection
* Results go into shell variables, because every analysis opens a new plot and vectors stay behind.
* The inputs move by alter, which keeps the circuit and its draws without parsing the deck again.
* The deck starts in part 1. KLU is chosen after every reset, because .noise needs the sparse
* solver that the deck starts with.
option klu
save v(lq) v(vdd)
set low = -0.06
set high = 0.06
set low_wrong = 0
set high_wrong = 0
alter vlp dc = 1.47
alter vln dc = 1.53
tran 0.2n 25n
meas tran q_low find v(lq) at=24n
if q_low > v(vdd)[0]/2
  set low_wrong = 1
end
alter vlp dc = 1.53
alter vln dc = 1.47
tran 0.2n 25n
meas tran q_high find v(lq) at=24n
if q_high < v(vdd)[0]/2
  set high_wrong = 1
end
let count = 0
set count = 0
while $count < 10
  let mid = ($low + $high)/2
  set mid = "$&mid"
  let inp = 1.5 + mid/2
  let inn = 1.5 - mid/2
  alter vlp dc = $&inp
  alter vln dc = $&inn
  tran 0.2n 25n
  meas tran q_mid find v(lq) at=24n
  if q_mid > v(vdd)[0]/2
    set high = $mid
  else
    set low = $mid
  end
  let count = $count + 1
  set count = "$&count"
end
let wrong = $low_wrong + $high_wrong
if wrong = 0
  let latch_offset = -($low + $high)/2
  set latch_offset = "$&latch_offset"
end

* latch input pair at the start of a decision with equal inputs
* Its drain current noise is integrated over the time in which its drains fall from 0.1 V to 0.7 V
* below VDD (t_int), until the cross-coupled pair takes over, so sigma^2 = 4 k T gamma/(gm t_int)
* with gamma = 1 and gm taken half way through t_int.
alter vlp dc = 1.5
alter vln dc = 1.5
save v(xlatch.dn) @n.xlatch.xinp.nsg13_hv_nmos[gm]
tran 0.02n 10n
let dn_start = v(vdd)[0] - 0.1
let dn_end = v(vdd)[0] - 0.7
meas tran dn_fall0 when v(xlatch.dn)=dn_start fall=1
meas tran dn_fall1 when v(xlatch.dn)=dn_end fall=1
let t_int = dn_fall1 - dn_fall0
let t_mid = (dn_fall0 + dn_fall1)/2
meas tran pair_gm find @n.xlatch.xinp.nsg13_hv_nmos[gm] at=$&t_mid
set latch_t_int = "$&t_int"
set latch_gm = "$&pair_gm"

* preamplifier gain and residual from steps of +1 mV and -1 mV
* Both runs use the same time steps, so the numerical part of the AZ release cancels in the sum.
alterparam part = 2
alterparam step = 1m
reset
option klu
save v(pop) v(pon)
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_up find pre_out at=1124n
set out_up = "$&out_up"
alterparam step = -1m
reset
option klu
save v(pop) v(pon)
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_down find pre_out at=1124n
set out_down = "$&out_down"
let preamp_gain = ($out_up - $out_down)/2m
let preamp_offset = ($out_up + $out_down)/2/preamp_gain
set preamp_gain = "$&preamp_gain"
set preamp_offset = "$&preamp_offset"

* operating points
alterparam part = 3
alterparam step = 0
reset
option klu
op
set ref_cs = "$&v(ref_cs)"
set ref_cr = "$&v(ref_cr)"
set ref_cx = "$&v(ref_cx)"

* reference levels and the Thevenin resistance of each mid tap
set ref_l0 = "$&v(l0)"
set ref_l1 = "$&v(l1)"
set ref_l2 = "$&v(l2)"
set ref_l3 = "$&v(l3)"
set ref_l4 = "$&v(l4)"
set ref_vmid_s = "$&v(vmid_s)"
set ref_vmid_r = "$&v(vmid_r)"
set ref_vmid_x = "$&v(vmid_x)"
set ref_vocm = "$&v(vocm7)"
alter iinjs dc = 1u
op
let ref_rs = (v(vmid_s) - $ref_vmid_s)/1u
set ref_rs = "$&ref_rs"
alter iinjs dc = 0
alter iinjr dc = 1u
op
let ref_rr = (v(vmid_r) - $ref_vmid_r)/1u
set ref_rr = "$&ref_rr"
alter iinjr dc = 0
alter iinjx dc = 1u
op
let ref_rx = (v(vmid_x) - $ref_vmid_x)/1u
set ref_rx = "$&ref_rx"
alter iinjx dc = 0

* DAC buffer offset at codes 204 and 819, ladder fractions at 716
alter vdac dc = 0.7490234375
op
let offset = v(vdb) - v(vd)
set dacbuf_offset_204 = "$&offset"
alter vdac dc = 1.4997558594
op
let offset = v(vdb) - v(vd)
set dacbuf_offset_819 = "$&offset"
alter vdac dc = 1.3740234375
op
let span = v(t4) - v(t0)
let frac = (v(t1) - v(t0))/span
set tx2_frac1 = "$&frac"
let frac = (v(t2) - v(t0))/span
set tx2_frac2 = "$&frac"
let frac = (v(t3) - v(t0))/span
set tx2_frac3 = "$&frac"
let end = v(t0) - v(refn)
set tx2_t0 = "$&end"
let end = v(t4) - v(vdb)
set tx2_t4 = "$&end"

* DAC at code 0, each bit alone, 1023 and 716
alterparam part = 6
reset
option klu
op
set vhigh = "$&v(vdd)"
foreach code 0 1 2 4 8 16 32 64 128 256 512 1023 716
  let rest = $code
  foreach weight 512 256 128 64 32 16 8 4 2 1
    if rest >= $weight
      alter vd$weight dc = $vhigh
      alter vdb$weight dc = 0
      let rest = rest - $weight
    else
      alter vd$weight dc = 0
      alter vdb$weight dc = $vhigh
    end
  end
  op
  let level = v(vd6) - v(refn6)
  set dac_$code = "$&level"
  let level = v(refp6) - v(refn6)
  set dac_span_$code = "$&level"
end
set dac_zero = "$dac_0"
* reference span at code 0, to which the model scales the weights
set dac_span = "$dac_span_0"
let weight = $dac_1 - $dac_0
set dac_w0 = "$&weight"
let weight = $dac_2 - $dac_0
set dac_w1 = "$&weight"
let weight = $dac_4 - $dac_0
set dac_w2 = "$&weight"
let weight = $dac_8 - $dac_0
set dac_w3 = "$&weight"
let weight = $dac_16 - $dac_0
set dac_w4 = "$&weight"
let weight = $dac_32 - $dac_0
set dac_w5 = "$&weight"
let weight = $dac_64 - $dac_0
set dac_w6 = "$&weight"
let weight = $dac_128 - $dac_0
set dac_w7 = "$&weight"
let weight = $dac_256 - $dac_0
set dac_w8 = "$&weight"
let weight = $dac_512 - $dac_0
set dac_w9 = "$&weight"
let weight = $dac_1023 - $dac_0
set dac_full = "$&weight"
let weight = $dac_716 - $dac_0
set dac_code716 = "$&weight"

* X bias resistor and the bridge's capacitances
alterparam part = 7
reset
option klu
op
let rx = 0.1/(-i(vxb))
set rx = "$&rx"
set temp_k = "$&v(tempk)"
set cf = "$&v(cf)"
set cts = "$&v(cts)"
set ctl = "$&v(ctl)"
set cu = "$&v(cu)"
set csh = "$&v(csh)"
set cint = "$&v(cint)"

* paths
* The outputs are read at the end of slot 1 of P1 and at the ends of slot 7 of P1 and P2, all in the
* same CMFB phase. P1 samples 0 V and P2 samples xstep. As in the offset bench, every later period is
* taken to add P1's offset step, and P2's step less P1's is the gain. That step is not steady (21.0,
* 12.8 and 15.9 uV in P1, P2 and P3 on the steady path at tt), so the step at X is 10 mV rather than
* the offset bench's 1 mV: with 1 mV the gain read 0.0979, and with 10 mV 0.1053, within 1% of P2's
* own offset step taken off (0.1061).
* The charges are taken over one period of P2 that starts and ends 10 ns before a slot edge, where
* no switch moves, and the virtual grounds at the end of slot 0 of P1, the last instant before the
* first sample. Between edges 20 ns steps do.
alterparam part = 4
alterparam periods = 2
alterparam xstep = 10m
reset
option klu
save v(aop) v(aon) v(bop) v(bon) v(xpathq.vgp) v(xpathq.vgn) i(vxq) i(vmidsq) i(vx)
tran 5n 1125n 0 20n
let s = 62.5n
let tprev = 4*s - 1n
let tend = 10*s - 1n
let tgain = 18*s - 1n
let path_out = v(aop) - v(aon)
meas tran out_prev find path_out at=$&tprev
meas tran out_end find path_out at=$&tend
meas tran out_gain find path_out at=$&tgain
let path_step = out_end - out_prev
let path_window = out_end + 15*path_step
let path_gain = (out_gain - out_end - path_step)/10m
let path_offset = path_window/(16*path_gain)
set path_gain = "$&path_gain"
set path_offset = "$&path_offset"
let path7_out = v(bop) - v(bon)
meas tran out7_prev find path7_out at=$&tprev
meas tran out7_end find path7_out at=$&tend
meas tran out7_gain find path7_out at=$&tgain
let path7_step = out7_end - out7_prev
let path_gain7 = (out7_gain - out7_end - path7_step)/10m
set path_gain7 = "$&path_gain7"
let tq0 = 10*s - 10n
let tq1 = 18*s - 10n
meas tran q_x integ i(vxq) from=$&tq0 to=$&tq1
meas tran q_s integ i(vmidsq) from=$&tq0 to=$&tq1
set q_x = "$&q_x"
set q_s = "$&q_s"
* The stepped path's sampler draws its charge from 10 mV above VMID_R, so against the steady one it
* gives the capacitance that a sampler puts on X, parasitics of its top plate and switches included.
meas tran q_stepped integ i(vx) from=$&tq0 to=$&tq1
let cu_x = abs(q_stepped - q_x)/10m
set cu_x = "$&cu_x"
let vg_cm = (v(xpathq.vgp) + v(xpathq.vgn))/2 - 1.0
let tstart = 3*s - 1n
let tp2 = 18*s - 1n
meas tran vg_start find vg_cm at=$&tstart
meas tran vg_p2 find vg_cm at=$&tp2
set vg_start = "$&vg_start"
set vg_p2 = "$&vg_p2"

* share gain into the preamplifier's input, 60 ns after SHARE makes
alterparam part = 5
alterparam xstep = 10m
reset
option klu
save v(shp) v(shn)
tran 0.5n 365n
let share_out = v(shp) - v(shn)
meas tran share_late find share_out at=362n
let share_gain = share_late/10m
set share_gain = "$&share_gain"

* transmitter levels in the second period, where each sample opens
* The sample opens 8.67 ns before the next tap makes (drive bench at tt: 5.11 ns to the break and
* 3.56 ns of break before make), so a level is read 8.7 ns before its slot's end here.
alterparam part = 8
alterparam xstep = 0
reset
option klu
save v(txs) v(tx2) v(vdb9) v(refp9) v(refn9)
tran 1n 1000n 0 1n
* the references and the buffered DAC output of this run, to which the model scales the levels
meas tran tx_refp find v(refp9) at=990n
meas tran tx_refn find v(refn9) at=990n
meas tran tx2_vdb find v(vdb9) at=990n
set tx_refp = "$&tx_refp"
set tx_refn = "$&tx_refn"
set tx2_vdb = "$&tx2_vdb"
set slot = 0
while $slot < 8
  let tread = 500n + ($slot + 1)*62.5n - 8.7n
  unlet level1 level2
  meas tran level1 find v(txs) at=$&tread
  meas tran level2 find v(tx2) at=$&tread
  set tx1_level_$slot = "$&level1"
  set tx2_level_$slot = "$&level2"
  let slot = $slot + 1
  set slot = "$&slot"
end

* OTA noise: its input-referred spectrum weighted by the integrator's closed-loop response
* The closed-loop bandwidth is the feedback factor Cint/(Cint + Cu + Cin) times the unity-gain
* frequency into the integrating load, with Cin from the input current at 1 MHz. The weights of a
* window sum to zero, so the band starts at 100 kHz and leaves out the flicker noise below it.
alterparam part = 9
reset
option klu
ac dec 40 100k 10g
let gain_ota = mag(v(op10,on10))
meas ac ota_unity when gain_ota=1 fall=1
set ota_unity = "$&ota_unity"
ac lin 1 1meg 1meg
let cin_ota = abs(imag(i(vin10)))/(2*pi*1meg)
set cin_ota = "$&cin_ota"
option sparse
noise v(op10,on10) vin10 dec 20 100k 10g
setplot previous
let cint_total = 10*$cint
let beta = cint_total/(cint_total + $cu + $cin_ota)
let f_cl = beta*$ota_unity
let last = length(frequency) - 1
set last = "$&last"
let first = last - 1
set first = "$&first"
let density = inoise_spectrum^2/(1 + (frequency/f_cl)^2)
let df = frequency[1,$last] - frequency[0,$first]
let band = (density[1,$last] + density[0,$first])/2*df
let ota_noise = mean(band)*length(band)
set ota_noise = "$&ota_noise"

* preamplifier: output noise over the whole band, referred by its low-frequency gain
alterparam part = 10
reset
option sparse
noise v(xpre11.ap,xpre11.an) vin11 dec 20 100k 10g
set preamp_onoise = "$&onoise_total"
option klu
ac lin 1 100k 100k
let preamp_lf_gain = mag(v(xpre11.ap,xpre11.an))
let preamp_noise = $preamp_onoise/preamp_lf_gain
set preamp_noise = "$&preamp_noise"

let latch_noise = sqrt(4*1.380649e-23*$temp_k/($latch_gm*$latch_t_int))
set latch_noise = "$&latch_noise"

* figures, each only where its run set it
* A failed measure leaves its variable empty, and an empty one is not printed.
if $?dac_zero
  strcmp blank "$dac_zero" ""
  if $blank <> 0
    echo "dac_zero_v = $dac_zero"
  end
end
if $?dac_span
  strcmp blank "$dac_span" ""
  if $blank <> 0
    echo "dac_span_v = $dac_span"
  end
end
if $?cu_x
  strcmp blank "$cu_x" ""
  if $blank <> 0
    echo "cu_x_f = $cu_x"
  end
end
if $?tx_refp
  strcmp blank "$tx_refp" ""
  if $blank <> 0
    echo "tx_refp_v = $tx_refp"
  end
end
if $?tx_refn
  strcmp blank "$tx_refn" ""
  if $blank <> 0
    echo "tx_refn_v = $tx_refn"
  end
end
if $?tx2_vdb
  strcmp blank "$tx2_vdb" ""
  if $blank <> 0
    echo "tx2_vdb_v = $tx2_vdb"
  end
end
if $?dac_w0
  strcmp blank "$dac_w0" ""
  if $blank <> 0
    echo "dac_w0_v = $dac_w0"
  end
end
if $?dac_w1
  strcmp blank "$dac_w1" ""
  if $blank <> 0
    echo "dac_w1_v = $dac_w1"
  end
end
if $?dac_w2
  strcmp blank "$dac_w2" ""
  if $blank <> 0
    echo "dac_w2_v = $dac_w2"
  end
end
if $?dac_w3
  strcmp blank "$dac_w3" ""
  if $blank <> 0
    echo "dac_w3_v = $dac_w3"
  end
end
if $?dac_w4
  strcmp blank "$dac_w4" ""
  if $blank <> 0
    echo "dac_w4_v = $dac_w4"
  end
end
if $?dac_w5
  strcmp blank "$dac_w5" ""
  if $blank <> 0
    echo "dac_w5_v = $dac_w5"
  end
end
if $?dac_w6
  strcmp blank "$dac_w6" ""
  if $blank <> 0
    echo "dac_w6_v = $dac_w6"
  end
end
if $?dac_w7
  strcmp blank "$dac_w7" ""
  if $blank <> 0
    echo "dac_w7_v = $dac_w7"
  end
end
if $?dac_w8
  strcmp blank "$dac_w8" ""
  if $blank <> 0
    echo "dac_w8_v = $dac_w8"
  end
end
if $?dac_w9
  strcmp blank "$dac_w9" ""
  if $blank <> 0
    echo "dac_w9_v = $dac_w9"
  end
end
if $?dac_full
  strcmp blank "$dac_full" ""
  if $blank <> 0
    echo "dac_full_v = $dac_full"
  end
end
if $?dac_code716
  strcmp blank "$dac_code716" ""
  if $blank <> 0
    echo "dac_716_v = $dac_code716"
  end
end
if $?dacbuf_offset_204
  strcmp blank "$dacbuf_offset_204" ""
  if $blank <> 0
    echo "dacbuf_offset_204_v = $dacbuf_offset_204"
  end
end
if $?dacbuf_offset_819
  strcmp blank "$dacbuf_offset_819" ""
  if $blank <> 0
    echo "dacbuf_offset_819_v = $dacbuf_offset_819"
  end
end
if $?tx2_frac1
  strcmp blank "$tx2_frac1" ""
  if $blank <> 0
    echo "tx2_frac1 = $tx2_frac1"
  end
end
if $?tx2_frac2
  strcmp blank "$tx2_frac2" ""
  if $blank <> 0
    echo "tx2_frac2 = $tx2_frac2"
  end
end
if $?tx2_frac3
  strcmp blank "$tx2_frac3" ""
  if $blank <> 0
    echo "tx2_frac3 = $tx2_frac3"
  end
end
if $?tx2_t0
  strcmp blank "$tx2_t0" ""
  if $blank <> 0
    echo "tx2_t0_v = $tx2_t0"
  end
end
if $?tx2_t4
  strcmp blank "$tx2_t4" ""
  if $blank <> 0
    echo "tx2_t4_v = $tx2_t4"
  end
end
if $?ref_l0
  strcmp blank "$ref_l0" ""
  if $blank <> 0
    echo "ref_l0_v = $ref_l0"
  end
end
if $?ref_l1
  strcmp blank "$ref_l1" ""
  if $blank <> 0
    echo "ref_l1_v = $ref_l1"
  end
end
if $?ref_l2
  strcmp blank "$ref_l2" ""
  if $blank <> 0
    echo "ref_l2_v = $ref_l2"
  end
end
if $?ref_l3
  strcmp blank "$ref_l3" ""
  if $blank <> 0
    echo "ref_l3_v = $ref_l3"
  end
end
if $?ref_l4
  strcmp blank "$ref_l4" ""
  if $blank <> 0
    echo "ref_l4_v = $ref_l4"
  end
end
if $?ref_vmid_s
  strcmp blank "$ref_vmid_s" ""
  if $blank <> 0
    echo "ref_vmid_s_v = $ref_vmid_s"
  end
end
if $?ref_vmid_r
  strcmp blank "$ref_vmid_r" ""
  if $blank <> 0
    echo "ref_vmid_r_v = $ref_vmid_r"
  end
end
if $?ref_vmid_x
  strcmp blank "$ref_vmid_x" ""
  if $blank <> 0
    echo "ref_vmid_x_v = $ref_vmid_x"
  end
end
if $?ref_vocm
  strcmp blank "$ref_vocm" ""
  if $blank <> 0
    echo "ref_vocm_v = $ref_vocm"
  end
end
if $?ref_rs
  strcmp blank "$ref_rs" ""
  if $blank <> 0
    echo "ref_rs_ohm = $ref_rs"
  end
end
if $?ref_rr
  strcmp blank "$ref_rr" ""
  if $blank <> 0
    echo "ref_rr_ohm = $ref_rr"
  end
end
if $?ref_rx
  strcmp blank "$ref_rx" ""
  if $blank <> 0
    echo "ref_rx_ohm = $ref_rx"
  end
end
if $?ref_cs
  strcmp blank "$ref_cs" ""
  if $blank <> 0
    echo "ref_cs_f = $ref_cs"
  end
end
if $?ref_cr
  strcmp blank "$ref_cr" ""
  if $blank <> 0
    echo "ref_cr_f = $ref_cr"
  end
end
if $?ref_cx
  strcmp blank "$ref_cx" ""
  if $blank <> 0
    echo "ref_cx_f = $ref_cx"
  end
end
if $?tx1_level_0
  strcmp blank "$tx1_level_0" ""
  if $blank <> 0
    echo "tx1_level_0_v = $tx1_level_0"
  end
end
if $?tx1_level_1
  strcmp blank "$tx1_level_1" ""
  if $blank <> 0
    echo "tx1_level_1_v = $tx1_level_1"
  end
end
if $?tx1_level_2
  strcmp blank "$tx1_level_2" ""
  if $blank <> 0
    echo "tx1_level_2_v = $tx1_level_2"
  end
end
if $?tx1_level_3
  strcmp blank "$tx1_level_3" ""
  if $blank <> 0
    echo "tx1_level_3_v = $tx1_level_3"
  end
end
if $?tx1_level_4
  strcmp blank "$tx1_level_4" ""
  if $blank <> 0
    echo "tx1_level_4_v = $tx1_level_4"
  end
end
if $?tx1_level_5
  strcmp blank "$tx1_level_5" ""
  if $blank <> 0
    echo "tx1_level_5_v = $tx1_level_5"
  end
end
if $?tx1_level_6
  strcmp blank "$tx1_level_6" ""
  if $blank <> 0
    echo "tx1_level_6_v = $tx1_level_6"
  end
end
if $?tx1_level_7
  strcmp blank "$tx1_level_7" ""
  if $blank <> 0
    echo "tx1_level_7_v = $tx1_level_7"
  end
end
if $?tx2_level_0
  strcmp blank "$tx2_level_0" ""
  if $blank <> 0
    echo "tx2_level_0_v = $tx2_level_0"
  end
end
if $?tx2_level_1
  strcmp blank "$tx2_level_1" ""
  if $blank <> 0
    echo "tx2_level_1_v = $tx2_level_1"
  end
end
if $?tx2_level_2
  strcmp blank "$tx2_level_2" ""
  if $blank <> 0
    echo "tx2_level_2_v = $tx2_level_2"
  end
end
if $?tx2_level_3
  strcmp blank "$tx2_level_3" ""
  if $blank <> 0
    echo "tx2_level_3_v = $tx2_level_3"
  end
end
if $?tx2_level_4
  strcmp blank "$tx2_level_4" ""
  if $blank <> 0
    echo "tx2_level_4_v = $tx2_level_4"
  end
end
if $?tx2_level_5
  strcmp blank "$tx2_level_5" ""
  if $blank <> 0
    echo "tx2_level_5_v = $tx2_level_5"
  end
end
if $?tx2_level_6
  strcmp blank "$tx2_level_6" ""
  if $blank <> 0
    echo "tx2_level_6_v = $tx2_level_6"
  end
end
if $?tx2_level_7
  strcmp blank "$tx2_level_7" ""
  if $blank <> 0
    echo "tx2_level_7_v = $tx2_level_7"
  end
end
if $?rx
  strcmp blank "$rx" ""
  if $blank <> 0
    echo "rx_ohm = $rx"
  end
end
if $?cf
  strcmp blank "$cf" ""
  if $blank <> 0
    echo "cf_f = $cf"
  end
end
if $?cts
  strcmp blank "$cts" ""
  if $blank <> 0
    echo "cts_f = $cts"
  end
end
if $?ctl
  strcmp blank "$ctl" ""
  if $blank <> 0
    echo "ctl_f = $ctl"
  end
end
if $?cu
  strcmp blank "$cu" ""
  if $blank <> 0
    echo "cu_f = $cu"
  end
end
if $?csh
  strcmp blank "$csh" ""
  if $blank <> 0
    echo "csh_f = $csh"
  end
end
if $?cint
  strcmp blank "$cint" ""
  if $blank <> 0
    echo "cint_unit_f = $cint"
  end
end
if $?path_offset
  strcmp blank "$path_offset" ""
  if $blank <> 0
    echo "path_offset_v = $path_offset"
  end
end
if $?path_gain
  strcmp blank "$path_gain" ""
  if $blank <> 0
    echo "path_gain = $path_gain"
  end
end
if $?path_gain7
  strcmp blank "$path_gain7" ""
  if $blank <> 0
    echo "path_gain7 = $path_gain7"
  end
end
if $?q_x
  strcmp blank "$q_x" ""
  if $blank <> 0
    echo "q_x_c = $q_x"
  end
end
if $?q_s
  strcmp blank "$q_s" ""
  if $blank <> 0
    echo "q_s_c = $q_s"
  end
end
if $?vg_start
  strcmp blank "$vg_start" ""
  if $blank <> 0
    echo "vg_start_v = $vg_start"
  end
end
if $?vg_p2
  strcmp blank "$vg_p2" ""
  if $blank <> 0
    echo "vg_p2_v = $vg_p2"
  end
end
if $?share_gain
  strcmp blank "$share_gain" ""
  if $blank <> 0
    echo "share_gain = $share_gain"
  end
end
if $?preamp_gain
  strcmp blank "$preamp_gain" ""
  if $blank <> 0
    echo "preamp_gain = $preamp_gain"
  end
end
if $?preamp_offset
  strcmp blank "$preamp_offset" ""
  if $blank <> 0
    echo "preamp_offset_v = $preamp_offset"
  end
end
if $?latch_offset
  strcmp blank "$latch_offset" ""
  if $blank <> 0
    echo "latch_offset_v = $latch_offset"
  end
end
if $?ota_noise
  strcmp blank "$ota_noise" ""
  if $blank <> 0
    echo "ota_noise_v2 = $ota_noise"
  end
end
if $?preamp_noise
  strcmp blank "$preamp_noise" ""
  if $blank <> 0
    echo "preamp_noise_v = $preamp_noise"
  end
end
if $?latch_noise
  strcmp blank "$latch_noise" ""
  if $blank <> 0
    echo "latch_noise_v = $latch_noise"
  end
end
if $?temp_k
  strcmp blank "$temp_k" ""
  if $blank <> 0
    echo "temp_k = $temp_k"
  end
end
.endc
