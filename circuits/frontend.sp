* frontend: the analog top, with its level shifters and pads

.subckt frontend VDD VSS VDDD REFP REFN SENSE TXS TEST EN DEC
+ C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 TS0 TS1
+ TS2 TS3 TS4 SMP1 SMP2 SMP3 SMP5 SMP6 SMP7 BOTN1 BOTN2 BOTN3
+ BOTN5 BOTN6 BOTN7 TOPN1 TOPN2 TOPN3 TOPN5 TOPN6 TOPN7 XFR1 XFR2 XFR3
+ XFR5 XFR6 XFR7 PH1N PH2 EMPTYN TRACK SHARE LATCH
+ C9B C8B C7B C6B C5B C4B C3B C2B C1B C0B TS0B TS1B
+ TS2B TS3B TS4B SMP1B SMP2B SMP3B SMP5B SMP6B SMP7B BOTN1B BOTN2B BOTN3B
+ BOTN5B BOTN6B BOTN7B TOPN1B TOPN2B TOPN3B TOPN5B TOPN6B TOPN7B XFR1B XFR2B XFR3B
+ XFR5B XFR6B XFR7B PH1NB PH2B EMPTYNB TRACKB SHAREB LATCHB TESTLOW TESTLOWB

* pads, estimates
cpads SENSE VSS 1p                                   $ pad and ESD estimate
cpadt TXS VSS 1p                                     $ pad and ESD estimate

* control lines up to the analog supply
* The unbuffered shifter serves where a slow rising edge does no harm: the code changes only between
* windows, a plate reset must open fast but may close slowly, and XFER gets an inverter in phases.
xls_c9 VDD VSS C9 C9B hc9 hcb9 lsup_bare
xls_c8 VDD VSS C8 C8B hc8 hcb8 lsup_bare
xls_c7 VDD VSS C7 C7B hc7 hcb7 lsup_bare
xls_c6 VDD VSS C6 C6B hc6 hcb6 lsup_bare
xls_c5 VDD VSS C5 C5B hc5 hcb5 lsup_bare
xls_c4 VDD VSS C4 C4B hc4 hcb4 lsup_bare
xls_c3 VDD VSS C3 C3B hc3 hcb3 lsup_bare
xls_c2 VDD VSS C2 C2B hc2 hcb2 lsup_bare
xls_c1 VDD VSS C1 C1B hc1 hcb1 lsup_bare
xls_c0 VDD VSS C0 C0B hc0 hcb0 lsup_bare
xls_ts0 VDD VSS TS0 TS0B hts0 lsup
xls_ts1 VDD VSS TS1 TS1B hts1 lsup
xls_ts2 VDD VSS TS2 TS2B hts2 lsup
xls_ts3 VDD VSS TS3 TS3B hts3 lsup
xls_ts4 VDD VSS TS4 TS4B hts4 lsup
xls_smp1 VDD VSS SMP1 SMP1B hsmp1 lsup
xls_smp2 VDD VSS SMP2 SMP2B hsmp2 lsup
xls_smp3 VDD VSS SMP3 SMP3B hsmp3 lsup
xls_smp5 VDD VSS SMP5 SMP5B hsmp5 lsup
xls_smp6 VDD VSS SMP6 SMP6B hsmp6 lsup
xls_smp7 VDD VSS SMP7 SMP7B hsmp7 lsup
xls_botn1 VDD VSS BOTN1 BOTN1B hbotn1 bot1 lsup_bare
xls_botn2 VDD VSS BOTN2 BOTN2B hbotn2 bot2 lsup_bare
xls_botn3 VDD VSS BOTN3 BOTN3B hbotn3 bot3 lsup_bare
xls_botn5 VDD VSS BOTN5 BOTN5B hbotn5 bot5 lsup_bare
xls_botn6 VDD VSS BOTN6 BOTN6B hbotn6 bot6 lsup_bare
xls_botn7 VDD VSS BOTN7 BOTN7B hbotn7 bot7 lsup_bare
xls_topn1 VDD VSS TOPN1 TOPN1B htopn1 top1 lsup_bare
xls_topn2 VDD VSS TOPN2 TOPN2B htopn2 top2 lsup_bare
xls_topn3 VDD VSS TOPN3 TOPN3B htopn3 top3 lsup_bare
xls_topn5 VDD VSS TOPN5 TOPN5B htopn5 top5 lsup_bare
xls_topn6 VDD VSS TOPN6 TOPN6B htopn6 top6 lsup_bare
xls_topn7 VDD VSS TOPN7 TOPN7B htopn7 top7 lsup_bare
xls_xfr1 VDD VSS XFR1 XFR1B hxfr1 hxfrb1 lsup_bare
xls_xfr2 VDD VSS XFR2 XFR2B hxfr2 hxfrb2 lsup_bare
xls_xfr3 VDD VSS XFR3 XFR3B hxfr3 hxfrb3 lsup_bare
xls_xfr5 VDD VSS XFR5 XFR5B hxfr5 hxfrb5 lsup_bare
xls_xfr6 VDD VSS XFR6 XFR6B hxfr6 hxfrb6 lsup_bare
xls_xfr7 VDD VSS XFR7 XFR7B hxfr7 hxfrb7 lsup_bare
xls_ph1n VDD VSS PH1N PH1NB hph1n lsup
xls_ph2 VDD VSS PH2 PH2B hph2 lsup
xls_emptyn VDD VSS EMPTYN EMPTYNB hemptyn lsup
xls_track VDD VSS TRACK TRACKB htrack lsup
xls_share VDD VSS SHARE SHAREB hshare lsup
xls_latch VDD VSS LATCH LATCHB hlatch lsup
xls_testlow VDD VSS TESTLOW TESTLOWB htestlow lsup

* switch drives
xph VDD VSS hsmp1 hsmp2 hsmp3 hsmp5 hsmp6 hsmp7 hxfrb1 hxfrb2 hxfrb3 hxfrb5 hxfrb6 hxfrb7
+ top1 top2 top3 top5 top6 top7 bot1 bot2 bot3 bot5 bot6 bot7 hts0 hts1 hts2 hts3 hts4 hph1n hph2 hemptyn htrack hshare hlatch TEST
+ samp1 sampb1 samp2 sampb2 samp3 sampb3 samp5 sampb5 samp6 sampb6 samp7 sampb7 xf1 xf2 xf3 xf5 xf6 xf7
+ topb1 topb2 topb3 topb5 topb6 topb7 botb1 botb2 botb3 botb5 botb6 botb7
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 cm1 cm1b cm2 cm2b emp empb trk trkb shr shrb lat testo testb
+ htestlow full fullb phases

* bias and references
xbias VDD VSS EN ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
xref VDD VSS REFP REFN l0 l1 l2 l3 l4 vmid_s vmid_r vmid_x vocm refladder

* transmitter 1
xmux1 VDD VSS l0 l1 l2 l3 l4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx1in txmux
xbuf1 VDD VSS ib0 tx1in tx1 txbuf

* transmitter 2, taps in reverse order
xdac VDD VSS REFP REFN hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 hcb9 hcb8 hcb7 hcb6 hcb5 hcb4 hcb3 hcb2 hcb1 hcb0 vd dac
xdbuf VDD VSS ib2 vd vdb dacbuf
xlad2 VDD VSS vdb REFN t0 t1 t2 t3 t4 tx2ladder
xmux2 VDD VSS t4 t3 t2 t1 t0 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx2in txmux
xbuf2 VDD VSS ib1 tx2in tx2 txbuf

* bridge, X is the sense pin itself
xbr VDD VSS tx1 tx2 SENSE TXS testo testb vmid_x full fullb bridge

* paths; the 0.7 weights add EXT to the integrator
* Every path samples X on its P side, and the negative weights cross their outputs into the share, so
* a drawn path's own offset cancels against its pair's instead of adding six times.
xpath1 VDD VSS ib4 SENSE vmid_s vmid_r vocm o1p o1n o1p o1n samp1 sampb1 bot1 botb1 top1 topb1 xf1 emp empb cm1 cm1b cm2 cm2b path
xpath2 VDD VSS ib5 SENSE vmid_s vmid_r vocm o2p o2n vocm vocm samp2 sampb2 bot2 botb2 top2 topb2 xf2 emp empb cm1 cm1b cm2 cm2b path
xpath3 VDD VSS ib6 SENSE vmid_s vmid_r vocm o3p o3n o3p o3n samp3 sampb3 bot3 botb3 top3 topb3 xf3 emp empb cm1 cm1b cm2 cm2b path
xpath5 VDD VSS ib7 SENSE vmid_s vmid_r vocm o5p o5n o5p o5n samp5 sampb5 bot5 botb5 top5 topb5 xf5 emp empb cm1 cm1b cm2 cm2b path
xpath6 VDD VSS ib8 SENSE vmid_s vmid_r vocm o6p o6n vocm vocm samp6 sampb6 bot6 botb6 top6 topb6 xf6 emp empb cm1 cm1b cm2 cm2b path
xpath7 VDD VSS ib9 SENSE vmid_s vmid_r vocm o7p o7n o7p o7n samp7 sampb7 bot7 botb7 top7 topb7 xf7 emp empb cm1 cm1b cm2 cm2b path

* decision
xshare VDD VSS vocm o1p o1n o2p o2n o3p o3n o5n o5p o6n o6p o7n o7p trk trkb shr shrb emp empb shp shn share
* the preamplifier stores its offset while the share capacitors track
xpre VDD VSS ib3 vocm shp shn pop pon shrb shr preamp
xlatch VDD VSS pop pon lat q qb latch
xlsd VDD VDDD VSS q DEC lsdown

.ends frontend
