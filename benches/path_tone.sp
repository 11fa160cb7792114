One drawn path under the 2.6 MHz tone through Cp

* TX1 and TX2 rest at the centre of the pseudo-sine, so X carries the tone alone (at the balance the
* steps cancel there). The other five paths are left out: they sample X too, and would only attenuate
* the tone.

.param s=62.5n e=0.2n ratio=0.8743 cp=10p
.param cf_kit = {20*(cap_carea*8.1*8.1 + 40e-18*2*(8.1+8.1))}

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* references through the reference ladder
vrefp refp_s 0 1.75
rrefp refp_s refp 10
vrefn refn_s 0 0.5
rrefn refn_s refn 10
.include $ROOT/circuits/refladder.sp
xref vdd vss refp refn l0 l1 l2 l3 l4 vmids vmidr vmidx vocm refladder

* bridge at X, both transmitters at 1.0 V, normal mode
.include $ROOT/circuits/bridge.sp
vtx1 tx1s 0 1.0
rtx1 tx1s tx1 50
vtx2 tx2s 0 1.0
rtx2 tx2s tx2 50
vtest tests 0 0
rtest tests test 1k
vtestb testbs 0 {vdd}
rtestb testbs testb 1k
xbr vdd vss tx1 tx2 x txs test testb vmidx test testb bridge
cpad x vss 1p                                     $ sense pad and ESD, as estimated in the frontend
cwx x vss 0.246p                                  $ X's line to the six paths, as estimated in the frontend
cs txs x {ratio*cf_kit}
cp x line {cp}
vline lines 0 sin(0 0.8 2.6meg)
rline lines line 50

* control lines of path 2 (weight 1, slot 2) from the logic, with 0.2 ns edges through 1 kOhm
* P0 empties the integrator and P1 to P16 integrate, as in one window.
vsamp samps 0 pulse(0 {vddd} {2*s} {e} {e} {s-e} {8*s})
vbotn botns 0 pulse({vddd} 0 {s} {e} {e} {2*s-e} {8*s})
vtopn topns 0 pulse(0 {vddd} {2*s} {e} {e} {2*s-e} {8*s})
vxfer xfers 0 pulse(0 {vddd} {12*s} {e} {e} {4*s-e} {8*s} 16)
vemptyn emptyns 0 pwl(0 0 {8*s} 0 {8*s+e} {vddd})
vph1n ph1ns 0 pulse(0 {vddd} {s} {e} {e} {s-e} {2*s})
vph2 ph2s 0 pulse(0 {vddd} {s} {e} {e} {s-e} {2*s})
rsamp samps samp 1k
rbotn botns botn 1k
rtopn topns topn 1k
rxfer xfers xfer 1k
remptyn emptyns emptyn 1k
rph1n ph1ns ph1n 1k
rph2 ph2s ph2 1k

* complements, as the logic's inverted outputs
bsampb sampbs 0 v=v(vddd)-v(samps)
rsampb sampbs sampb 1k
bbotnb botnbs 0 v=v(vddd)-v(botns)
rbotnb botnbs botnb 1k
btopnb topnbs 0 v=v(vddd)-v(topns)
rtopnb topnbs topnb 1k
bxferb xferbs 0 v=v(vddd)-v(xfers)
rxferb xferbs xferb 1k
bemptynb emptynbs 0 v=v(vddd)-v(emptyns)
remptynb emptynbs emptynb 1k
bph1nb ph1nbs 0 v=v(vddd)-v(ph1ns)
rph1nb ph1nbs ph1nb 1k
bph2b ph2bs 0 v=v(vddd)-v(ph2s)
rph2b ph2bs ph2b 1k

* level shifters and drives, as in the phases block
.include $ROOT/circuits/lsup.sp
.include $ROOT/circuits/phases.sp
xlssamp vdd vss samp sampb hsamp lsup
xlsbotn vdd vss botn botnb hbotn bot lsup_bare
xlstopn vdd vss topn topnb htopn top lsup_bare
xlsxfer vdd vss xfer xferb hxfer hxferb lsup_bare
xlsempty vdd vss emptyn emptynb hemptyn lsup
xlsph1n vdd vss ph1n ph1nb hph1n lsup
xlsph2 vdd vss ph2 ph2b hph2 lsup
xdrive vdd vss hsamp hxferb top bot sd sdb xf topb botb phases_path
xdempty hemptyn emp empb vdd vss phases_drive
xdcm hph1n hph2 cm1 cm1b cm2 cm2b vdd vss phases_cmfb

* gates of the other five paths and the share block on the shared lines
xgemp vss emp vss vss sg13_hv_nmos w=16u l=0.45u m=5
xgemps vss emp vss vss sg13_hv_nmos w=24u l=0.45u
xgempb vdd empb vdd vdd sg13_hv_pmos w=28u l=0.4u m=5
xgcm1 vss cm1 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm1b vdd cm1b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5
xgcm2 vss cm2 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm2b vdd cm2b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5

* the path, EXT on VOCM as for weight 1, its outputs on the share capacitors
iab iba vss 10u
xpath vdd vss iba x vmids vmidr vocm aop aon vocm vocm sd sdb bot botb top topb xf emp empb
+ cm1 cm1b cm2 cm2b path
xshp aop vss cap_cmim w=25.77u l=25.77u
xshn aon vss cap_cmim w=25.77u l=25.77u

.option klu
.control
set num_threads=1
save v(aop) v(aon) v(vocm) v(x)
* A 1 ns step limit, as in the whole-circuit decks: with a 20 ns limit the run at tt stopped with
* 'timestep too small' at 6.5 us once X's wire estimate went from 0.3 to 0.245 pF.
tran 5n 8.5u 0 1n

* peak excursion of either output from VOCM over P1 to P16
let window_start = 8*62.5n
let tstop = 17*8*62.5n
let dev_p = abs(v(aop) - v(vocm))
let dev_n = abs(v(aon) - v(vocm))
meas tran peak_p max dev_p from=$&window_start to=$&tstop
meas tran peak_n max dev_n from=$&window_start to=$&tstop
meas tran x_max max v(x) from=$&window_start to=$&tstop
meas tran x_min min v(x) from=$&window_start to=$&tstop
let peak = (peak_p + peak_n + abs(peak_p - peak_n))/2
let x_swing = x_max - x_min
echo "integrator_peak_v = $&peak"
echo "x_swing_v = $&x_swing"
.endc

.end
