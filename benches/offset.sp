Threshold offset of one path, the preamplifier and the latch

* Each block runs alone: part 1 is the latch, 2 the preamplifier, 3 the DAC buffer, 4 the path and 5 the
* share with the preamplifier's input as its load.
* ngspice draws the mismatch of every device in every .if branch, taken or not, so each device keeps
* its draw whichever part runs.
.param part=4 step=0 periods=1 xstep=0

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vmids vmids 0 1.0
vmidr vmidr 0 1.0
vx x 0 pwl(0 1.0 375n 1.0 375.2n {1.0+xstep})
vocm vocm 0 1.5

* LSB at this corner
* Cs is the ratio times Cf as the kit gives it here, with Cf's temperature coefficients, and X also
* carries Cp, the sense pad, the wiring and one sampling capacitor. The assumed LSB at the preamplifier
* (lsb_pre) takes ideal path gains and 0.3 pF of preamplifier input; the offsets are referred through
* the measured one (lsb_loop) further down.
.param ratio=0.8743 cp=10p cpad=1p cwire=0.245p csample=0.2p cpre=0.3p
.param cf_kit = {20*(cap_carea*8.1*8.1 + 40e-18*4*8.1)}
.param csh_kit = {6*(cap_carea*25.77*25.77 + 40e-18*4*25.77)}
.param gain_mean = {(4*16/10*0.7 + 2*16/7)/6}
.param path_share = {sqrt(4*(16/10)**2 + 2*(16/7)**2)/(6*gain_mean)}
bcf cf 0 v = {cf_kit}*(1 + 3.6e-6*(temper - 27) + 2e-9*(temper - 27)**2)
blsbx lsbx 0 v = {0.5*1.25/1024}*v(cf)/((1 + {ratio})*v(cf) + {cp + cpad + cwire + csample})
blsbp lsbp 0 v = v(lsbx)*{gain_mean*csh_kit/(csh_kit + cpre)}
bshare share 0 v = {path_share}

* latch alone
* Both latches start from Q low, because a symmetric latch at a failed operating point would start
* metastable.
.if (part == 1)
vlp lp 0 1.5
vln ln 0 1.5
vlclk lclks 0 pulse(0 {vdd} 5n 0.5n 0.5n 40n 100n)
rlclk lclks lclk 100
xlatch vdd vss lp ln lclk lq lqb latch
.ic v(lq)=0
.endif

* preamplifier with zero or stepped input
* The share node (6 pF behind the switch resistance) drives each input, and the step lands 2 ns
* after AZ falls.
.if (part == 2)
ipb ibp vss 10u
vpin pins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5+step/2})
vnin nins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5-step/2})
rpin pins pin 2k
rnin nins nin 2k
cpin pin vss 6p
cnin nin vss 6p
vaz azs 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0)
vazb azbs 0 pwl(0 0 1000n 0 1000.5n {vdd})
raz azs paz 100
razb azbs pazb 100
xpre vdd vss ibp vocm pin nin pop pon paz pazb preamp
xpload vdd vss pop pon vss plq plqb latch
.ic v(plq)=0
.endif

* DAC buffer at code 716, loaded by the TX2 ladder
.if (part == 3)
idb ibd vss 10u
vrefn refns 0 0.5
rrefn refns refn 10
vdac vds 0 {0.5 + 716*1.25/1024}
rdac vds vd 1k
xdbuf vdd vss ibd vd vdb dacbuf
xlad vdd vss vdb refn t0 t1 t2 t3 t4 tx2ladder
.endif

* one path, driven as path 1
* The run starts in slot 0 of P0, jumps to slot 7 and starts P1 at t1; the integrator is empty at the
* operating point, so the rest of P0 adds nothing. XFER runs for a few periods. X steps by xstep in the
* middle of P1, after its sample, so P1 gives the offset and P2 the gain as well.
.if (part == 4)
.param s=62.5n e=0.2n t1={2*s}
vsamp samps 0 pulse(0 {vddd} {t1+s} {e} {e} {s-e} {8*s})
vbotn botns 0 pwl(0 0 {s} 0 {s+e} {vddd} {2*s} {vddd} {2*s+e} 0 {4*s} 0 {4*s+e} {vddd} {10*s} {vddd} r={2*s})
vtopn topns 0 pulse(0 {vddd} {t1+s} {e} {e} {2*s-e} {8*s})
vxfer xfers 0 pulse(0 {vddd} {t1+3*s} {e} {e} {4*s-e} {8*s} {periods})
vemptyn emptyns 0 pwl(0 0 {t1} 0 {t1+e} {vddd})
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

* level shifters and drivers
* phases_path and phases_drive sit in the phases cell's file, which comes in only where that cell is
* used, so the deck reads the file itself.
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

iab iba vss 10u
xpath vdd vss iba x vmids vmidr vocm aop aon aop aon sd sdb bot botb top topb xf emp empb
+ cm1 cm1b cm2 cm2b path
xshp aop vss cap_cmim w=25.77u l=25.77u
xshn aon vss cap_cmim w=25.77u l=25.77u
.endif

* share with a step of xstep on all six inputs, the preamplifier as its load
* The inputs come through 1 kOhm, about the integrators' closed-loop output impedance. TRACK breaks at
* 300 ns, SHARE makes 2 ns later, and the preamplifier leaves its reset with SHARE, as in P17.
.if (part == 5)
ips ibs vss 10u
vshinp shinps 0 {1.5 + xstep/2}
vshinn shinns 0 {1.5 - xstep/2}
rshin1p shinps shi1p 1k
rshin1n shinns shi1n 1k
rshin2p shinps shi2p 1k
rshin2n shinns shi2n 1k
rshin3p shinps shi3p 1k
rshin3n shinns shi3n 1k
rshin5p shinps shi5p 1k
rshin5n shinns shi5n 1k
rshin6p shinps shi6p 1k
rshin6n shinns shi6n 1k
rshin7p shinps shi7p 1k
rshin7n shinns shi7n 1k
vtrk trks 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
vtrkb trkbs 0 pwl(0 0 300n 0 300.5n {vdd})
vshr shrs 0 pwl(0 0 302n 0 302.5n {vdd})
vshrb shrbs 0 pwl(0 {vdd} 302n {vdd} 302.5n 0)
rtrk trks trk 100
rtrkb trkbs trkb 100
rshr shrs shr 100
rshrb shrbs shrb 100
xshare vdd vss vocm shi1p shi1n shi2p shi2n shi3p shi3n shi5p shi5n shi6p shi6n shi7p shi7n
+ trk trkb shr shrb vss vdd shp shn share
xspre vdd vss ibs vocm shp shn spop spon shrb shr preamp
xspload vdd vss spop spon vss sq sqb latch
.ic v(sq)=0
.endif

* KLU, because with the sparse solver the path's operating point fails behind the CMFB phase pair
.option reltol=1e-4 klu
.control
set num_threads=1

* latch threshold by bisection
* Results go into shell variables, because every tran opens a new plot and vectors stay behind. The
* inputs move by alter, which keeps the circuit and its draws without parsing the deck again.
alterparam part = 1
reset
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
let threshold = ($low + $high)/2
set latch_threshold = "$&threshold"

* preamplifier gain and residual from steps of +1 mV and -1 mV
* Both runs use the same time steps, so the numerical part of the AZ release cancels in the sum.
alterparam part = 2
alterparam step = 1m
reset
save v(pop) v(pon)
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_up find pre_out at=1124n
set out_up = "$&out_up"
alterparam step = -1m
reset
save v(pop) v(pon)
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_down find pre_out at=1124n
set out_down = "$&out_down"

* DAC buffer offset and the LSB, from the operating point
alterparam part = 3
alterparam step = 0
reset
op
let dacbuf_offset = v(vdb) - v(vd)
set dacbuf_offset = "$&dacbuf_offset"
set lsb_x = "$&v(lsbx)"
set lsb_pre = "$&v(lsbp)"
set path_share = "$&v(share)"

* path output and gain
* The output is read at the end of slot 1 of P1 and at the ends of slot 7 of P1 and P2, all in the same
* CMFB phase. P1 samples 0 V and P2 samples xstep. The offset's step is steady within about 1% from P1
* on, so the periods after P1 add its step; P2's step less P1's is the gain. Between edges 20 ns steps do.
alterparam part = 4
alterparam periods = 2
alterparam xstep = 1m
reset
save v(aop) v(aon)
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
let path_gain = (out_gain - out_end - path_step)/1m
set path_gain = "$&path_gain"
set path_window = "$&path_window"
set path_step = "$&path_step"

* share gain into the preamplifier's input, 30 and 60 ns after SHARE makes
alterparam part = 5
alterparam xstep = 10m
reset
save v(shp) v(shn)
tran 0.5n 365n
let share_out = v(shp) - v(shn)
meas tran share_early find share_out at=332n
meas tran share_late find share_out at=362n
let share_gain = share_late/10m

let preamp_gain = ($out_up - $out_down)/2m
let preamp_offset = ($out_up + $out_down)/2/preamp_gain
let path_offset = $path_window/(16*$path_gain)
let latch_offset = -$latch_threshold

* one LSB at the preamplifier's input, through this sample's own path and share gains
* The 7-unit paths gain 10/7 of the measured 10-unit one, and the weights are 0.7 and 1.
let window_gain = 16*$path_gain*(4*0.7 + 2*10/7)/6
let lsb_loop = $lsb_x*window_gain*share_gain

* shares at X, scale of this corner
let path_lsb = $path_share*path_offset/$lsb_x
let preamp_lsb = preamp_offset/lsb_loop
let latch_lsb = latch_offset/preamp_gain/lsb_loop
let offset_lsb = path_lsb + preamp_lsb + latch_lsb
let dacbuf_lsb = $dacbuf_offset/(1.25/1024)

let latch_mv = latch_offset*1e3
let preamp_uv = preamp_offset*1e6
let path_uv = path_offset*1e6
let dacbuf_mv = $dacbuf_offset*1e3
let lsb_x_uv = $lsb_x*1e6
let lsb_pre_uv = $lsb_pre*1e6
let lsb_loop_uv = lsb_loop*1e6
let share_settle = share_early/share_late
let step_uv = $path_step*1e6
echo "lsb_x_uv = $&lsb_x_uv"
echo "lsb_pre_uv = $&lsb_pre_uv"
echo "lsb_loop_uv = $&lsb_loop_uv"
echo "path_gain = $path_gain"
echo "share_gain = $&share_gain"
echo "share_settle = $&share_settle"
echo "latch_offset_mv = $&latch_mv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_offset_uv = $&preamp_uv"
echo "path_offset_uv = $&path_uv"
echo "path_step_uv = $&step_uv"
echo "dacbuf_offset_mv = $&dacbuf_mv"
echo "path_lsb = $&path_lsb"
echo "preamp_lsb = $&preamp_lsb"
echo "latch_lsb = $&latch_lsb"
echo "dacbuf_lsb = $&dacbuf_lsb"
let wrong = $low_wrong + $high_wrong
if wrong = 0
  echo "offset_lsb = $&offset_lsb"
else
  echo "latch threshold outside 60 mV, no offset figure"
end
.endc

.end
