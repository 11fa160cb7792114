* frontend: the analog top, with its level shifters and pads

.subckt frontend VDD VSS VDDD REFP REFN SENSE TXS TEST EN DEC
+ C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 TS0 TS1
+ TS2 TS3 TS4 SMP1 SMP2 SMP3 SMP5 SMP6 SMP7 BOTN1 BOTN2 BOTN3
+ BOTN5 BOTN6 BOTN7 TOPN1 TOPN2 TOPN3 TOPN5 TOPN6 TOPN7 XFR1 XFR2 XFR3
+ XFR5 XFR6 XFR7 PH1N PH2 EMPTYN TRACK SHARE LATCH

* pads, estimates
cpads SENSE VSS 1p                                   $ pad and ESD estimate
cpadt TXS VSS 1p                                     $ pad and ESD estimate

* control lines up to the analog supply
xls_c9 VDDD VDD VSS C9 hc9 lsup
xls_c8 VDDD VDD VSS C8 hc8 lsup
xls_c7 VDDD VDD VSS C7 hc7 lsup
xls_c6 VDDD VDD VSS C6 hc6 lsup
xls_c5 VDDD VDD VSS C5 hc5 lsup
xls_c4 VDDD VDD VSS C4 hc4 lsup
xls_c3 VDDD VDD VSS C3 hc3 lsup
xls_c2 VDDD VDD VSS C2 hc2 lsup
xls_c1 VDDD VDD VSS C1 hc1 lsup
xls_c0 VDDD VDD VSS C0 hc0 lsup
xls_ts0 VDDD VDD VSS TS0 hts0 lsup
xls_ts1 VDDD VDD VSS TS1 hts1 lsup
xls_ts2 VDDD VDD VSS TS2 hts2 lsup
xls_ts3 VDDD VDD VSS TS3 hts3 lsup
xls_ts4 VDDD VDD VSS TS4 hts4 lsup
xls_smp1 VDDD VDD VSS SMP1 hsmp1 lsup
xls_smp2 VDDD VDD VSS SMP2 hsmp2 lsup
xls_smp3 VDDD VDD VSS SMP3 hsmp3 lsup
xls_smp5 VDDD VDD VSS SMP5 hsmp5 lsup
xls_smp6 VDDD VDD VSS SMP6 hsmp6 lsup
xls_smp7 VDDD VDD VSS SMP7 hsmp7 lsup
xls_botn1 VDDD VDD VSS BOTN1 hbotn1 lsup
xls_botn2 VDDD VDD VSS BOTN2 hbotn2 lsup
xls_botn3 VDDD VDD VSS BOTN3 hbotn3 lsup
xls_botn5 VDDD VDD VSS BOTN5 hbotn5 lsup
xls_botn6 VDDD VDD VSS BOTN6 hbotn6 lsup
xls_botn7 VDDD VDD VSS BOTN7 hbotn7 lsup
xls_topn1 VDDD VDD VSS TOPN1 htopn1 lsup
xls_topn2 VDDD VDD VSS TOPN2 htopn2 lsup
xls_topn3 VDDD VDD VSS TOPN3 htopn3 lsup
xls_topn5 VDDD VDD VSS TOPN5 htopn5 lsup
xls_topn6 VDDD VDD VSS TOPN6 htopn6 lsup
xls_topn7 VDDD VDD VSS TOPN7 htopn7 lsup
xls_xfr1 VDDD VDD VSS XFR1 hxfr1 lsup
xls_xfr2 VDDD VDD VSS XFR2 hxfr2 lsup
xls_xfr3 VDDD VDD VSS XFR3 hxfr3 lsup
xls_xfr5 VDDD VDD VSS XFR5 hxfr5 lsup
xls_xfr6 VDDD VDD VSS XFR6 hxfr6 lsup
xls_xfr7 VDDD VDD VSS XFR7 hxfr7 lsup
xls_ph1n VDDD VDD VSS PH1N hph1n lsup
xls_ph2 VDDD VDD VSS PH2 hph2 lsup
xls_emptyn VDDD VDD VSS EMPTYN hemptyn lsup
xls_track VDDD VDD VSS TRACK htrack lsup
xls_share VDDD VDD VSS SHARE hshare lsup
xls_latch VDDD VDD VSS LATCH hlatch lsup

* switch drives
xph VDD VSS hsmp1 hsmp2 hsmp3 hsmp5 hsmp6 hsmp7
+ hbotn1 hbotn2 hbotn3 hbotn5 hbotn6 hbotn7 htopn1 htopn2 htopn3 htopn5 htopn6 htopn7
+ hxfr1 hxfr2 hxfr3 hxfr5 hxfr6 hxfr7 hts0 hts1 hts2 hts3 hts4 hph1n hph2 hemptyn htrack hshare hlatch
+ hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 TEST
+ samp1 sampb1 samp2 sampb2 samp3 sampb3 samp5 sampb5 samp6 sampb6 samp7 sampb7
+ bot1 bot2 bot3 bot5 bot6 bot7 botb1 botb2 botb3 botb5 botb6 botb7
+ top1 top2 top3 top5 top6 top7 topb1 topb2 topb3 topb5 topb6 topb7
+ xf1 xf2 xf3 xf5 xf6 xf7 xferb1 xferb2 xferb3 xferb5 xferb6 xferb7
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 cm1 cm1b cm2 cm2b emp empb trk trkb shr shrb lat
+ db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 testo testb phases

* bias and references
xbias VDD VSS EN ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
xref VDD VSS REFP REFN l0 l1 l2 l3 l4 vmid_s vmid_r vmid_x vocm refladder

* transmitter 1
xmux1 VDD VSS l0 l1 l2 l3 l4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx1in txmux
xbuf1 VDD VSS ib0 tx1in tx1 txbuf

* transmitter 2, taps in reverse order
xdac VDD VSS REFP REFN hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vd dac
xdbuf VDD VSS ib2 vd vdb dacbuf
xlad2 VDD VSS vdb REFN t0 t1 t2 t3 t4 tx2ladder
xmux2 VDD VSS t4 t3 t2 t1 t0 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx2in txmux
xbuf2 VDD VSS ib1 tx2in tx2 txbuf

* bridge, X is the sense pin itself
xbr VDD VSS tx1 tx2 SENSE TXS testo testb vmid_x bridge

* paths; the negative weights cross their inputs, the 0.7 weights add EXT to the integrator
xpath1 VDD VSS ib4 SENSE vmid_s vmid_r vocm o1p o1n o1p o1n samp1 sampb1 bot1 botb1 top1 topb1 xf1 xferb1 emp empb cm1 cm1b cm2 cm2b path
xpath2 VDD VSS ib5 SENSE vmid_s vmid_r vocm o2p o2n vocm vocm samp2 sampb2 bot2 botb2 top2 topb2 xf2 xferb2 emp empb cm1 cm1b cm2 cm2b path
xpath3 VDD VSS ib6 SENSE vmid_s vmid_r vocm o3p o3n o3p o3n samp3 sampb3 bot3 botb3 top3 topb3 xf3 xferb3 emp empb cm1 cm1b cm2 cm2b path
xpath5 VDD VSS ib7 vmid_s SENSE vmid_r vocm o5p o5n o5p o5n samp5 sampb5 bot5 botb5 top5 topb5 xf5 xferb5 emp empb cm1 cm1b cm2 cm2b path
xpath6 VDD VSS ib8 vmid_s SENSE vmid_r vocm o6p o6n vocm vocm samp6 sampb6 bot6 botb6 top6 topb6 xf6 xferb6 emp empb cm1 cm1b cm2 cm2b path
xpath7 VDD VSS ib9 vmid_s SENSE vmid_r vocm o7p o7n o7p o7n samp7 sampb7 bot7 botb7 top7 topb7 xf7 xferb7 emp empb cm1 cm1b cm2 cm2b path

* decision
xshare VDD VSS vocm o1p o1n o2p o2n o3p o3n o5p o5n o6p o6n o7p o7n trk trkb shr shrb emp empb shp shn share
* the preamplifier stores its offset while the share capacitors track
xpre VDD VSS ib3 vocm shp shn pop pon shrb shr preamp
xlatch VDD VSS pop pon lat q qb latch
xlsd VDD VDDD VSS q DEC lsdown

.ends frontend
