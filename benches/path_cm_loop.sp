Common-mode loop gain of one path in its integrating state, in both CMFB phases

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

* control lines held in the integrating state: TOP, XFER and TRACK on, SAMP, BOT and EMPTY off
* Each line and its complement come from the logic's supply through 1 kOhm, as in the tone bench.
vsamp samps 0 0
vsampb sampbs 0 {vddd}
vbotn botns 0 {vddd}
vbotnb botnbs 0 0
vtopn topns 0 0
vtopnb topnbs 0 {vddd}
vxfer xfers 0 {vddd}
vxferb xferbs 0 0
vemptyn emptyns 0 {vddd}
vemptynb emptynbs 0 0
vph1n ph1ns 0 0
vph1nb ph1nbs 0 {vddd}
vph2 ph2s 0 0
vph2b ph2bs 0 {vddd}
vtrack tracks 0 {vddd}
vtrackb trackbs 0 0
rsamp samps samp 1k
rsampb sampbs sampb 1k
rbotn botns botn 1k
rbotnb botnbs botnb 1k
rtopn topns topn 1k
rtopnb topnbs topnb 1k
rxfer xfers xfer 1k
rxferb xferbs xferb 1k
remptyn emptyns emptyn 1k
remptynb emptynbs emptynb 1k
rph1n ph1ns ph1n 1k
rph1nb ph1nbs ph1nb 1k
rph2 ph2s ph2 1k
rph2b ph2bs ph2b 1k
rtrack tracks track 1k
rtrackb trackbs trackb 1k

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
xlstrack vdd vss track trackb htrack lsup
xdrive vdd vss hsamp hxferb top bot sd sdb xf topb botb phases_path
xdempty hemptyn emp empb vdd vss phases_drive
xdcm hph1n hph2 cm1 cm1b cm2 cm2b vdd vss phases_cmfb
xdtrack htrack trkb trk vdd vss phases_drive

* gates of the other five paths and the share block on the shared lines
xgemp vss emp vss vss sg13_hv_nmos w=16u l=0.45u m=5
xgemps vss emp vss vss sg13_hv_nmos w=24u l=0.45u
xgempb vdd empb vdd vdd sg13_hv_pmos w=28u l=0.4u m=5
xgcm1 vss cm1 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm1b vdd cm1b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5
xgcm2 vss cm2 vss vss sg13_hv_nmos w=2u l=0.45u m=5
xgcm2b vdd cm2b vdd vdd sg13_hv_pmos w=2u l=0.4u m=5

* the path with weight 1, EXT on VOCM, its outputs through TRACK on the share capacitors
iab iba vss 10u
xpath vdd vss iba vmidx vmids vmidr vocm aop aon vocm vocm sd sdb bot botb top topb xf emp empb
+ cm1 cm1b cm2 cm2b path
xtpn aop trk shp vss sg13_hv_nmos w=2u l=0.45u ng=1
xtpp aop trkb shp vdd sg13_hv_pmos w=4u l=0.4u ng=1
xtnn aon trk shn vss sg13_hv_nmos w=2u l=0.45u ng=1
xtnp aon trkb shn vdd sg13_hv_pmos w=4u l=0.4u ng=1
xshp shp vss cap_cmim w=25.77u l=25.77u
xshn shn vss cap_cmim w=25.77u l=25.77u

* operating point only
* With EMPTY off nothing holds the virtual grounds or the output common mode at DC, so they are
* set through 1e12 H, which is open at every frequency of the sweep. Without the nodeset the
* schematic path's operating point failed at ff_cold.
lgp vmidr xpath.vgp 1e12
lgn vmidr xpath.vgn 1e12
ecm cmsrv 0 vol = {1.2 + 0.6*tanh(20*((v(aop) + v(aon))/2 - v(vocm)))}
lcm cmsrv xpath.xota.cmn 1e12
.nodeset v(aop)=1.5 v(aon)=1.5 v(xpath.xota.cmn)=1.1

* injections
* The extracted path is flat, so we leave the loop closed and inject twice, into both outputs and
* into CMN. With vo and vc the output common mode and CMN, T = -(vo_cmn*vc_out)/(vo_out*vc_cmn) is
* the loop gain between the outputs and CMN, and 1 + T is zero at the closed loop's poles.
iop 0 aop dc 0 ac 0
ion 0 aon dc 0 ac 0
icm 0 xpath.xota.cmn dc 0 ac 0

.option klu
.control
set num_threads=1
save aop aon xpath.xota.cmn vddd
op
let vhigh = v(vddd)
set vhigh = $&vhigh

* PH1 first, then PH2, where Cs sits beside Cc and about twice the output common mode reaches CMN
foreach phase 1 2
  if $phase = 2
    alter vph1n dc = $vhigh
    alter vph1nb dc = 0
    alter vph2 dc = $vhigh
    alter vph2b dc = 0
  end

  * into both outputs
  alter @iop[acmag] = 1
  alter @ion[acmag] = 1
  alter @icm[acmag] = 0
  ac dec 40 1k 1g
  set outplot = $curplot

  * into CMN
  alter @iop[acmag] = 0
  alter @ion[acmag] = 0
  alter @icm[acmag] = 1
  ac dec 40 1k 1g
  let vo_out = ({$outplot}.v(aop) + {$outplot}.v(aon))/2
  let vc_out = {$outplot}.v(xpath.xota.cmn)
  let vo_cmn = (v(aop) + v(aon))/2
  let vc_cmn = v(xpath.xota.cmn)
  let loop = -(vo_cmn*vc_out)/(vo_out*vc_cmn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let divider = mag(vc_out/vo_out)
  meas ac gain_peak max loop_db
  meas ac unity when loop_db=0 fall=last
  meas ac phase_unity find loop_deg at=unity
  meas ac divider_1m find divider at=1meg
  let margin = 180 + phase_unity
  set pm$phase = $&margin
  set gain$phase = $&gain_peak
  set unity$phase = $&unity
  set divider$phase = $&divider_1m
end

let pm_ph1 = $pm1
let pm_ph2 = $pm2
let unity_ph1_mhz = $unity1/1e6
let unity_ph2_mhz = $unity2/1e6
let gain_ph1 = $gain1
let gain_ph2 = $gain2
let divider_ph1 = $divider1
let divider_ph2 = $divider2
let pm = pm_ph1
if pm_ph2 < pm_ph1
  let pm = pm_ph2
end
echo "cm_pm_ph1_deg = $&pm_ph1"
echo "cm_pm_ph2_deg = $&pm_ph2"
echo "cm_pm_deg = $&pm"
echo "cm_unity_ph1_mhz = $&unity_ph1_mhz"
echo "cm_unity_ph2_mhz = $&unity_ph2_mhz"
echo "cm_loop_gain_ph1_db = $&gain_ph1"
echo "cm_loop_gain_ph2_db = $&gain_ph2"
echo "cm_divider_ph1 = $&divider_ph1"
echo "cm_divider_ph2 = $&divider_ph2"
.endc
.end
