Threshold offset of one path, the preamplifier and the latch

.param dv=0 step=0

vvdd vdd 0 {vdd}
vvss vss 0 0
vmids vmids 0 1.0
vmidr vmidr 0 1.0
vx x 0 1.0
vocm vocm 0 1.5

* latch alone
* Its threshold is searched with short transients; both latches start from Q low, because a
* symmetric latch at a failed operating point would start metastable.
vlp lp 0 {1.5+dv/2}
vln ln 0 {1.5-dv/2}
vlclk lclks 0 pulse(0 {vdd} 5n 0.5n 0.5n 40n 100n)
rlclk lclks lclk 100
xlatch vdd vss lp ln lclk lq lqb latch
.ic v(lq)=0 v(plq)=0

* preamplifier with zero or stepped input
* The share node (6 pF behind the switch resistance) drives each input, and the step lands 2 ns
* after AZ falls.
ipb ibp vss 10u
vpin pins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5+step/2})
vnin nins 0 pwl(0 1.5 1002n 1.5 1002.5n {1.5-step/2})
rpin pins pin 2k
rnin nins nin 2k
cpin pin vss 6p
cnin nin vss 6p
vaz azs 0 pwl(0 {vdd} 1000n {vdd} 1000.5n 0)
vazb azbs 0 pwl(0 0 1000n 0 1000.5n {vdd})
raz azs az 100
razb azbs azb 100
xpre vdd vss ibp vocm pin nin pop pon az azb preamp
xpload vdd vss pop pon vss plq plqb latch

* one path with zero input
* Path 1 timing from the start of P0: SAMP in slot 1 from P1, BOT in slots 7, 0, 1, TOP in slots 3 to 0,
* XFER in slots 3 to 6 from P1, EMPTY through P0. BOT opens 1.5 ns before SAMP, SAMP closes 2 ns after
* TOP opens and XFER opens 2 ns before BOT closes. TOP, BOT and PH1 start high so that every plate has
* a DC path at the operating point.
iab iba vss 10u
vsamp samps 0 pulse(0 {vdd} 564.5n 0.5n 0.5n 60n 500n)
vbot bots 0 pulse({vdd} 0 123.5n 0.5n 0.5n 314n 500n)
vtop tops 0 pulse({vdd} 0 62.5n 0.5n 0.5n 124.5n 500n)
vxfer xfers 0 pulse(0 {vdd} 687.5n 0.5n 0.5n 247.5n 500n)
vempty emptys 0 pwl(0 {vdd} 499.5n {vdd} 500n 0)
vsampb sampbs 0 pulse({vdd} 0 564.5n 0.5n 0.5n 60n 500n)
vbotb botbs 0 pulse(0 {vdd} 123.5n 0.5n 0.5n 314n 500n)
vtopb topbs 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 124.5n 500n)
vxferb xferbs 0 pulse({vdd} 0 687.5n 0.5n 0.5n 247.5n 500n)
vemptyb emptybs 0 pwl(0 0 499.5n 0 500n {vdd})
vph1 ph1s 0 pulse({vdd} 0 60n 0.5n 0.5n 64.5n 125n)
vph2 ph2s 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 60n 125n)
vph1b ph1bs 0 pulse(0 {vdd} 60n 0.5n 0.5n 64.5n 125n)
vph2b ph2bs 0 pulse({vdd} 0 62.5n 0.5n 0.5n 60n 125n)
rsamp samps samp 100
rbot bots bot 100
rtop tops top 100
rxfer xfers xfer 100
rempty emptys empty 100
rsampb sampbs sampb 100
rbotb botbs botb 100
rtopb topbs topb 100
rxferb xferbs xferb 100
remptyb emptybs emptyb 100
rph1 ph1s ph1 100
rph2 ph2s ph2 100
rph1b ph1bs ph1b 100
rph2b ph2bs ph2b 100
xpath vdd vss iba x vmids vmidr vocm aop aon aop aon samp sampb bot botb top topb
+ xfer xferb empty emptyb ph1 ph1b ph2 ph2b path
xshp aop vss cap_cmim w=25.8u l=25.8u
xshn aon vss cap_cmim w=25.8u l=25.8u

.save v(vdd) v(lq) v(pop) v(pon) v(aop) v(aon)

.option reltol=1e-4
.control
set num_threads=1

* latch threshold by bisection
* Results go into shell variables, because every tran opens a new plot and vectors stay behind.
set low = -0.06
set high = 0.06
alterparam dv = -0.06
reset
tran 0.2n 25n
meas tran q_low find v(lq) at=24n
set low_wrong = 0
if q_low > v(vdd)[0]/2
  set low_wrong = 1
end
alterparam dv = 0.06
reset
tran 0.2n 25n
meas tran q_high find v(lq) at=24n
set high_wrong = 0
if q_high < v(vdd)[0]/2
  set high_wrong = 1
end

let count = 0
set count = 0
while $count < 10
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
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
alterparam dv = 0
alterparam step = 1m
reset
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_up find pre_out at=1124n
set out_up = "$&out_up"
alterparam step = -1m
reset
tran 2n 1126n
let pre_out = v(pop) - v(pon)
meas tran out_down find pre_out at=1124n
set out_down = "$&out_down"

* path output, zero input
alterparam step = 0
reset
tran 5n 8470n
let path_out = v(aop) - v(aon)
meas tran path_end find path_out at=8465n

let preamp_gain = ($out_up - $out_down)/2m
let preamp_offset = ($out_up + $out_down)/2/preamp_gain
let path_offset = path_end/1.6
let latch_offset = -$latch_threshold

* shares at X, typical scale
let path_lsb = 0.5*path_offset/81u
let preamp_lsb = preamp_offset/117u
let latch_lsb = latch_offset/preamp_gain/117u
let offset_lsb = path_lsb + preamp_lsb + latch_lsb

let latch_mv = latch_offset*1e3
let preamp_uv = preamp_offset*1e6
let path_uv = path_offset*1e6
echo "latch_offset_mv = $&latch_mv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_offset_uv = $&preamp_uv"
echo "path_offset_uv = $&path_uv"
echo "path_lsb = $&path_lsb"
echo "preamp_lsb = $&preamp_lsb"
echo "latch_lsb = $&latch_lsb"
let wrong = $low_wrong + $high_wrong
if wrong = 0
  echo "offset_lsb = $&offset_lsb"
else
  echo "latch threshold outside 60 mV, no offset figure"
end
.endc

.end
