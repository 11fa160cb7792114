switch drive timing: one path and two transmitter taps behind their level shifters

.param tedge1=10n tedge2=72.5n tr=0.2n

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vmid mid 0 1.0

* control lines
* Edge 1 takes the path from age 7 to age 0, edge 2 from age 0 to age 1 while tap 3 hands over
* to tap 4 (slots 1 and 2 of path 1). TRACK breaks and SHARE makes on edge 1, as at slot 5 of P17.
* SHARE breaks at the frame end, a whole period before TRACK makes again, so that pair has no edge here.
vsmp smps 0 pwl(0 0 {tedge1} 0 {tedge1+tr} {vddd} {tedge2} {vddd} {tedge2+tr} 0)
vtopn topns 0 pwl(0 0 {tedge1} 0 {tedge1+tr} {vddd})
vbotn botns 0 pwl(0 0 {tedge2} 0 {tedge2+tr} {vddd})
vxfr xfrs 0 0
vts3 ts3s 0 pwl(0 {vddd} {tedge2} {vddd} {tedge2+tr} 0)
vts4 ts4s 0 pwl(0 0 {tedge2} 0 {tedge2+tr} {vddd})
vph1n ph1ns 0 pwl(0 0 {tedge1} 0 {tedge1+tr} {vddd} {tedge2} {vddd} {tedge2+tr} 0)
vph2 ph2s 0 pwl(0 0 {tedge1} 0 {tedge1+tr} {vddd} {tedge2} {vddd} {tedge2+tr} 0)
vtrack tracks 0 pwl(0 {vddd} {tedge1} {vddd} {tedge1+tr} 0)
vshare shares 0 pwl(0 0 {tedge1} 0 {tedge1+tr} {vddd})
rsmp smps smp 1k
rtopn topns topn 1k
rbotn botns botn 1k
rxfr xfrs xfr 1k
rts3 ts3s ts3 1k
rts4 ts4s ts4 1k
rph1n ph1ns ph1n 1k
rph2 ph2s ph2 1k
rtrack tracks track 1k
rshare shares share 1k

* complements, as the logic's inverted outputs
bsmpb smpbs 0 v=v(vddd)-v(smps)
rsmpb smpbs smpb 1k
btopnb topnbs 0 v=v(vddd)-v(topns)
rtopnb topnbs topnb 1k
bbotnb botnbs 0 v=v(vddd)-v(botns)
rbotnb botnbs botnb 1k
bxfrb xfrbs 0 v=v(vddd)-v(xfrs)
rxfrb xfrbs xfrb 1k
bts3b ts3bs 0 v=v(vddd)-v(ts3s)
rts3b ts3bs ts3b 1k
bts4b ts4bs 0 v=v(vddd)-v(ts4s)
rts4b ts4bs ts4b 1k
bph1nb ph1nbs 0 v=v(vddd)-v(ph1ns)
rph1nb ph1nbs ph1nb 1k
bph2b ph2bs 0 v=v(vddd)-v(ph2s)
rph2b ph2bs ph2b 1k
btrackb trackbs 0 v=v(vddd)-v(tracks)
rtrackb trackbs trackb 1k
bshareb sharebs 0 v=v(vddd)-v(shares)
rshareb sharebs shareb 1k

* logic lines, wire estimates of the front end (path 1, the longest)
cw_smp1 smp 0 0.110p                     $ 726 um M3 + 40 um M2, logic to the drive strip
cw_smp1b smpb 0 0.110p                   $ 726 um M3 + 40 um M2, logic to the drive strip
cw_topn1 topn 0 0.110p                   $ 726 um M3 + 40 um M2, logic to the drive strip
cw_topn1b topnb 0 0.110p                 $ 726 um M3 + 40 um M2, logic to the drive strip
cw_botn1 botn 0 0.110p                   $ 726 um M3 + 40 um M2, logic to the drive strip
cw_botn1b botnb 0 0.110p                 $ 726 um M3 + 40 um M2, logic to the drive strip
cw_xfr1 xfr 0 0.110p                     $ 726 um M3 + 40 um M2, logic to the drive strip
cw_xfr1b xfrb 0 0.110p                   $ 726 um M3 + 40 um M2, logic to the drive strip
cw_ts3 ts3 0 0.071p                      $ 438 um M3 + 52 um M2, logic to the taps
cw_ts3b ts3b 0 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts4 ts4 0 0.071p                      $ 438 um M3 + 52 um M2, logic to the taps
cw_ts4b ts4b 0 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ph1n ph1n 0 0.026p                    $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph1nb ph1nb 0 0.026p                  $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph2 ph2 0 0.026p                      $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph2b ph2b 0 0.026p                    $ 81 um M3 + 90 um M2, logic to the shared drives
cw_track track 0 0.026p                  $ 81 um M3 + 90 um M2, logic to the shared drives
cw_trackb trackb 0 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives
cw_share share 0 0.026p                  $ 81 um M3 + 90 um M2, logic to the shared drives
cw_shareb shareb 0 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives

* level shifters
xls_smp vdd 0 smp smpb hsmp lsup
xls_topn vdd 0 topn topnb htopn top lsup_bare
xls_botn vdd 0 botn botnb hbotn bot lsup_bare
xls_xfr vdd 0 xfr xfrb hxfr hxfrb lsup_bare
xls_ts3 vdd 0 ts3 ts3b hts3 lsup
xls_ts4 vdd 0 ts4 ts4b hts4 lsup
xls_ph1n vdd 0 ph1n ph1nb hph1n lsup
xls_ph2 vdd 0 ph2 ph2b hph2 lsup
xls_track vdd 0 track trackb htrack lsup
xls_share vdd 0 share shareb hshare lsup

* switch drives
* The whole phases cell is placed, because signoff supplies only the cells that a deck instantiates;
* the other paths, taps and lines rest idle.
xph vdd 0 hsmp 0 0 0 0 0 hxfrb vdd vdd vdd vdd vdd top 0 0 0 0 0 bot 0 0 0 0 0
+ 0 0 0 hts3 hts4 hph1n hph2 0 htrack hshare 0 0
+ sd sdb sd2 sdb2 sd3 sdb3 sd5 sdb5 sd6 sdb6 sd7 sdb7 xf xf2 xf3 xf5 xf6 xf7
+ topb topb2 topb3 topb5 topb6 topb7 botb botb2 botb3 botb5 botb6 botb7
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 cm1 cm1b cm2 cm2b emp empb trk trkb shr shrb lat testo testb
+ 0 full fullb phases

* switch lines, wire estimates of the front end
cw_cm1 cm1 0 0.296p                      $ 1370 um M3 + 635 um M2, six paths
cw_cm1b cm1b 0 0.325p                    $ 1370 um M3 + 822 um M2, six paths
cw_cm2 cm2 0 0.296p                      $ 1370 um M3 + 640 um M2, six paths
cw_cm2b cm2b 0 0.326p                    $ 1370 um M3 + 828 um M2, six paths
cw_emp emp 0 0.256p                      $ 1370 um M3 + 381 um M2, six paths, share
cw_empb empb 0 0.368p                    $ 1370 um M3 + 1097 um M2, six paths, share
cw_samp1 sd 0 0.010p                     $ 14 um M3 + 53 um M2, drive to path
cw_sampb1 sdb 0 0.029p                   $ 12 um M3 + 173 um M2, drive to path
cw_xf1 xf 0 0.009p                       $ 5 um M3 + 55 um M2, drive to path
cw_topb1 topb 0 0.028p                   $ 7 um M3 + 175 um M2, drive to path
cw_botb1 botb 0 0.029p                   $ 10 um M3 + 174 um M2, drive to path
cw_top1 top 0 0.010p                     $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot1 bot 0 0.010p                     $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp1 hsmp 0 0.006p                   $ 40 um M3, inside the drive strip
cw_hxfrb1 hxfrb 0 0.006p                 $ 40 um M3, inside the drive strip
cw_s0 s0 0 0.004p                        $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb0 sb0 0 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_s1 s1 0 0.004p                        $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb1 sb1 0 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_s2 s2 0 0.004p                        $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb2 sb2 0 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_s3 s3 0 0.004p                        $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb3 sb3 0 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_s4 s4 0 0.004p                        $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb4 sb4 0 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_tx1in tx1in 0 0.021p                  $ 138 um M3 + 5 um M2, mux to buffer
cw_tx2in tx2in 0 0.018p                  $ 117 um M3 + 5 um M2, mux to buffer
cw_trk trk 0 0.033p                      $ 190 um M3 + 40 um M2, share and preamp
cw_trkb trkb 0 0.033p                    $ 190 um M3 + 40 um M2, share and preamp
cw_shr shr 0 0.033p                      $ 190 um M3 + 40 um M2, share and preamp
cw_shrb shrb 0 0.033p                    $ 190 um M3 + 40 um M2, share and preamp
cw_lat lat 0 0.050p                      $ 285 um M3 + 56 um M2, latch

* gate load of one path's switches
xgsn1 mid sd mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgsn2 mid sd mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgsp1 mid sdb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgsp2 mid sdb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgtn1 mid top mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgtn2 mid top mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgtp1 mid topb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgtp2 mid topb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgbn1 mid bot mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgbn2 mid bot mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgbp1 mid botb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgbp2 mid botb mid vdd sg13_hv_pmos w=4u l=0.4u ng=1
xgxn1 mid xf mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgxn2 mid xf mid 0 sg13_hv_nmos w=2u l=0.45u ng=1

* CMFB switch gates of the six integrators
xgc1 mid cm1 mid 0 sg13_hv_nmos w=2u l=0.45u m=6
xgc1b mid cm1b mid vdd sg13_hv_pmos w=2u l=0.4u m=6
xgc2 mid cm2 mid 0 sg13_hv_nmos w=2u l=0.45u m=6
xgc2b mid cm2b mid vdd sg13_hv_pmos w=2u l=0.4u m=6

* TRACK and SHARE switch gates, and the preamplifier's reset switches on SHARE's drive
xgtr mid trk mid 0 sg13_hv_nmos w=2u l=0.45u m=12
xgtrb mid trkb mid vdd sg13_hv_pmos w=4u l=0.4u m=12
xgsh mid shr mid 0 sg13_hv_nmos w=2u l=0.45u m=12
xgshb mid shrb mid vdd sg13_hv_pmos w=4u l=0.4u m=12
xgazi mid shrb mid 0 sg13_hv_nmos w=1u l=0.45u m=2
xgazo mid shrb mid 0 sg13_hv_nmos w=0.5u l=0.45u m=2
xgazbi mid shr mid vdd sg13_hv_pmos w=1u l=0.4u m=2
xgazbo mid shr mid vdd sg13_hv_pmos w=0.5u l=0.4u m=2

* both transmitter muxes
vl0 l0 0 0.5
vl1 l1 0 0.65
vl2 l2 0 1.0
vl3 l3 0 1.35
vl4 l4 0 1.5
xmux1 vdd 0 l0 l1 l2 l3 l4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx1in txmux
xmux2 vdd 0 l4 l3 l2 l1 l0 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx2in txmux
ctx1 tx1in 0 0.2p                $ txbuf input, estimate
ctx2 tx2in 0 0.2p                $ txbuf input, estimate

.save v(sd) v(top) v(bot) v(s3) v(s4) v(cm1) v(cm1b) v(cm2) v(cm2b) v(trk) v(trkb) v(shr) v(shrb)

.csparam vdd_c={vdd} tedge2_c={tedge2}

* KLU, because with the sparse solver the operating point at ff_cold fails once the lines carry their
* wire estimates and falls back to a transient one
.option klu

.control
* ngspice takes the print step as its largest step: 0.2 ns keeps a corner near 10 CPU-seconds and
* moves the margins by less than 0.05 ns against 0.02 ns.
tran 0.2n 95n

let half = vdd_c/2
let high = 0.9*vdd_c
meas tran top_fall when v(top)=half fall=1
meas tran sd_rise when v(sd)=half rise=1
meas tran bot_fall when v(bot)=half fall=1
meas tran sd_fall when v(sd)=half fall=1
meas tran s3_fall when v(s3)=half fall=1
meas tran s4_rise when v(s4)=half rise=1
meas tran s4_high when v(s4)=high rise=1
meas tran cm1_fall when v(cm1)=half fall=1
meas tran cm1b_rise when v(cm1b)=half rise=1
meas tran cm2_rise when v(cm2)=half rise=1
meas tran cm2b_fall when v(cm2b)=half fall=1
meas tran cm2_fall when v(cm2)=half fall=1
meas tran cm2b_rise when v(cm2b)=half rise=1
meas tran cm1_rise when v(cm1)=half rise=1
meas tran cm1b_fall when v(cm1b)=half fall=1
meas tran trk_fall when v(trk)=half fall=1
meas tran trkb_rise when v(trkb)=half rise=1
meas tran shr_rise when v(shr)=half rise=1
meas tran shrb_fall when v(shrb)=half fall=1

* Times count from the start of the control line's edge, so the logic's clock-to-output delay
* comes on top of tap_done.
let samp_make = (sd_rise - top_fall)*1e9
let samp_break = (sd_fall - bot_fall)*1e9
let tap_after_sample = (s3_fall - sd_fall)*1e9
let tap_overlap = (s4_rise - s3_fall)*1e9
let tap_done = (s4_high - tedge2_c)*1e9
let cm2_make_n = (cm2_rise - cm1_fall)*1e9
let cm2_make_p = (cm2b_fall - cm1b_rise)*1e9
let cm1_make_n = (cm1_rise - cm2_fall)*1e9
let cm1_make_p = (cm1b_fall - cm2b_rise)*1e9
let share_make_n = (shr_rise - trk_fall)*1e9
let share_make_p = (shrb_fall - trkb_rise)*1e9
echo "samp_make_ns = $&samp_make"
echo "samp_break_ns = $&samp_break"
echo "tap_after_sample_ns = $&tap_after_sample"
echo "tap_overlap_ns = $&tap_overlap"
echo "tap_done_ns = $&tap_done"
echo "cm2_make_n_ns = $&cm2_make_n"
echo "cm2_make_p_ns = $&cm2_make_p"
echo "cm1_make_n_ns = $&cm1_make_n"
echo "cm1_make_p_ns = $&cm1_make_p"
echo "share_make_n_ns = $&share_make_n"
echo "share_make_p_ns = $&share_make_p"
.endc
.end
