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

* The blocks' fixtures are shared with the model's block runs. phases_path and phases_drive sit in
* the phases cell's file, which comes in only where that cell is used, so the deck reads the file.
.include $ROOT/circuits/phases.sp
.include $ROOT/benches/offset_parts.inc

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
