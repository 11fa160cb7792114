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

* Every cw_ capacitor is the wire estimate of its net from the floorplan (layout/floorplan.py, which
* checks these values): Metal3 at 0.143 fF/um and Metal2 at 0.157 fF/um, for 0.2 um lines with
* 0.6 um to the neighbours, as the kit's Magic technology file (section extract) gives them.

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

* logic lines
cw_smp1 SMP1 VSS 0.110p                  $ 726 um M3 + 40 um M2, logic to the drive strip
cw_smp1b SMP1B VSS 0.110p                $ 726 um M3 + 40 um M2, logic to the drive strip
cw_topn1 TOPN1 VSS 0.110p                $ 726 um M3 + 40 um M2, logic to the drive strip
cw_topn1b TOPN1B VSS 0.110p              $ 726 um M3 + 40 um M2, logic to the drive strip
cw_botn1 BOTN1 VSS 0.110p                $ 726 um M3 + 40 um M2, logic to the drive strip
cw_botn1b BOTN1B VSS 0.110p              $ 726 um M3 + 40 um M2, logic to the drive strip
cw_xfr1 XFR1 VSS 0.110p                  $ 726 um M3 + 40 um M2, logic to the drive strip
cw_xfr1b XFR1B VSS 0.110p                $ 726 um M3 + 40 um M2, logic to the drive strip
cw_smp2 SMP2 VSS 0.032p                  $ 178 um M3 + 40 um M2, logic to the drive strip
cw_smp2b SMP2B VSS 0.032p                $ 178 um M3 + 40 um M2, logic to the drive strip
cw_topn2 TOPN2 VSS 0.032p                $ 178 um M3 + 40 um M2, logic to the drive strip
cw_topn2b TOPN2B VSS 0.032p              $ 178 um M3 + 40 um M2, logic to the drive strip
cw_botn2 BOTN2 VSS 0.032p                $ 178 um M3 + 40 um M2, logic to the drive strip
cw_botn2b BOTN2B VSS 0.032p              $ 178 um M3 + 40 um M2, logic to the drive strip
cw_xfr2 XFR2 VSS 0.032p                  $ 178 um M3 + 40 um M2, logic to the drive strip
cw_xfr2b XFR2B VSS 0.032p                $ 178 um M3 + 40 um M2, logic to the drive strip
cw_smp3 SMP3 VSS 0.059p                  $ 370 um M3 + 40 um M2, logic to the drive strip
cw_smp3b SMP3B VSS 0.059p                $ 370 um M3 + 40 um M2, logic to the drive strip
cw_topn3 TOPN3 VSS 0.059p                $ 370 um M3 + 40 um M2, logic to the drive strip
cw_topn3b TOPN3B VSS 0.059p              $ 370 um M3 + 40 um M2, logic to the drive strip
cw_botn3 BOTN3 VSS 0.059p                $ 370 um M3 + 40 um M2, logic to the drive strip
cw_botn3b BOTN3B VSS 0.059p              $ 370 um M3 + 40 um M2, logic to the drive strip
cw_xfr3 XFR3 VSS 0.059p                  $ 370 um M3 + 40 um M2, logic to the drive strip
cw_xfr3b XFR3B VSS 0.059p                $ 370 um M3 + 40 um M2, logic to the drive strip
cw_smp5 SMP5 VSS 0.071p                  $ 452 um M3 + 40 um M2, logic to the drive strip
cw_smp5b SMP5B VSS 0.071p                $ 452 um M3 + 40 um M2, logic to the drive strip
cw_topn5 TOPN5 VSS 0.071p                $ 452 um M3 + 40 um M2, logic to the drive strip
cw_topn5b TOPN5B VSS 0.071p              $ 452 um M3 + 40 um M2, logic to the drive strip
cw_botn5 BOTN5 VSS 0.071p                $ 452 um M3 + 40 um M2, logic to the drive strip
cw_botn5b BOTN5B VSS 0.071p              $ 452 um M3 + 40 um M2, logic to the drive strip
cw_xfr5 XFR5 VSS 0.071p                  $ 452 um M3 + 40 um M2, logic to the drive strip
cw_xfr5b XFR5B VSS 0.071p                $ 452 um M3 + 40 um M2, logic to the drive strip
cw_smp6 SMP6 VSS 0.020p                  $ 96 um M3 + 40 um M2, logic to the drive strip
cw_smp6b SMP6B VSS 0.020p                $ 96 um M3 + 40 um M2, logic to the drive strip
cw_topn6 TOPN6 VSS 0.020p                $ 96 um M3 + 40 um M2, logic to the drive strip
cw_topn6b TOPN6B VSS 0.020p              $ 96 um M3 + 40 um M2, logic to the drive strip
cw_botn6 BOTN6 VSS 0.020p                $ 96 um M3 + 40 um M2, logic to the drive strip
cw_botn6b BOTN6B VSS 0.020p              $ 96 um M3 + 40 um M2, logic to the drive strip
cw_xfr6 XFR6 VSS 0.020p                  $ 96 um M3 + 40 um M2, logic to the drive strip
cw_xfr6b XFR6B VSS 0.020p                $ 96 um M3 + 40 um M2, logic to the drive strip
cw_smp7 SMP7 VSS 0.098p                  $ 644 um M3 + 40 um M2, logic to the drive strip
cw_smp7b SMP7B VSS 0.098p                $ 644 um M3 + 40 um M2, logic to the drive strip
cw_topn7 TOPN7 VSS 0.098p                $ 644 um M3 + 40 um M2, logic to the drive strip
cw_topn7b TOPN7B VSS 0.098p              $ 644 um M3 + 40 um M2, logic to the drive strip
cw_botn7 BOTN7 VSS 0.098p                $ 644 um M3 + 40 um M2, logic to the drive strip
cw_botn7b BOTN7B VSS 0.098p              $ 644 um M3 + 40 um M2, logic to the drive strip
cw_xfr7 XFR7 VSS 0.098p                  $ 644 um M3 + 40 um M2, logic to the drive strip
cw_xfr7b XFR7B VSS 0.098p                $ 644 um M3 + 40 um M2, logic to the drive strip
cw_ts0 TS0 VSS 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts0b TS0B VSS 0.071p                  $ 438 um M3 + 52 um M2, logic to the taps
cw_ts1 TS1 VSS 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts1b TS1B VSS 0.071p                  $ 438 um M3 + 52 um M2, logic to the taps
cw_ts2 TS2 VSS 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts2b TS2B VSS 0.071p                  $ 438 um M3 + 52 um M2, logic to the taps
cw_ts3 TS3 VSS 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts3b TS3B VSS 0.071p                  $ 438 um M3 + 52 um M2, logic to the taps
cw_ts4 TS4 VSS 0.071p                    $ 438 um M3 + 52 um M2, logic to the taps
cw_ts4b TS4B VSS 0.071p                  $ 438 um M3 + 52 um M2, logic to the taps
cw_c0 C0 VSS 0.067p                      $ 244 um M3 + 207 um M2, logic to the DAC shifters
cw_c0b C0B VSS 0.067p                    $ 244 um M3 + 207 um M2, logic to the DAC shifters
cw_c1 C1 VSS 0.066p                      $ 237 um M3 + 207 um M2, logic to the DAC shifters
cw_c1b C1B VSS 0.066p                    $ 237 um M3 + 207 um M2, logic to the DAC shifters
cw_c2 C2 VSS 0.065p                      $ 230 um M3 + 207 um M2, logic to the DAC shifters
cw_c2b C2B VSS 0.065p                    $ 230 um M3 + 207 um M2, logic to the DAC shifters
cw_c3 C3 VSS 0.064p                      $ 222 um M3 + 207 um M2, logic to the DAC shifters
cw_c3b C3B VSS 0.064p                    $ 222 um M3 + 207 um M2, logic to the DAC shifters
cw_c4 C4 VSS 0.063p                      $ 215 um M3 + 207 um M2, logic to the DAC shifters
cw_c4b C4B VSS 0.063p                    $ 215 um M3 + 207 um M2, logic to the DAC shifters
cw_c5 C5 VSS 0.062p                      $ 208 um M3 + 207 um M2, logic to the DAC shifters
cw_c5b C5B VSS 0.062p                    $ 208 um M3 + 207 um M2, logic to the DAC shifters
cw_c6 C6 VSS 0.061p                      $ 201 um M3 + 207 um M2, logic to the DAC shifters
cw_c6b C6B VSS 0.061p                    $ 201 um M3 + 207 um M2, logic to the DAC shifters
cw_c7 C7 VSS 0.060p                      $ 194 um M3 + 207 um M2, logic to the DAC shifters
cw_c7b C7B VSS 0.060p                    $ 194 um M3 + 207 um M2, logic to the DAC shifters
cw_c8 C8 VSS 0.059p                      $ 186 um M3 + 207 um M2, logic to the DAC shifters
cw_c8b C8B VSS 0.059p                    $ 186 um M3 + 207 um M2, logic to the DAC shifters
cw_c9 C9 VSS 0.058p                      $ 179 um M3 + 207 um M2, logic to the DAC shifters
cw_c9b C9B VSS 0.058p                    $ 179 um M3 + 207 um M2, logic to the DAC shifters
cw_ph1n PH1N VSS 0.026p                  $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph1nb PH1NB VSS 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph2 PH2 VSS 0.026p                    $ 81 um M3 + 90 um M2, logic to the shared drives
cw_ph2b PH2B VSS 0.026p                  $ 81 um M3 + 90 um M2, logic to the shared drives
cw_emptyn EMPTYN VSS 0.026p              $ 81 um M3 + 90 um M2, logic to the shared drives
cw_emptynb EMPTYNB VSS 0.026p            $ 81 um M3 + 90 um M2, logic to the shared drives
cw_track TRACK VSS 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives
cw_trackb TRACKB VSS 0.026p              $ 81 um M3 + 90 um M2, logic to the shared drives
cw_share SHARE VSS 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives
cw_shareb SHAREB VSS 0.026p              $ 81 um M3 + 90 um M2, logic to the shared drives
cw_latch LATCH VSS 0.026p                $ 81 um M3 + 90 um M2, logic to the shared drives
cw_latchb LATCHB VSS 0.026p              $ 81 um M3 + 90 um M2, logic to the shared drives

* shifter outputs
cw_top1 top1 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot1 bot1 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp1 hsmp1 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb1 hxfrb1 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_top2 top2 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot2 bot2 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp2 hsmp2 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb2 hxfrb2 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_top3 top3 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot3 bot3 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp3 hsmp3 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb3 hxfrb3 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_top5 top5 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot5 bot5 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp5 hsmp5 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb5 hxfrb5 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_top6 top6 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot6 bot6 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp6 hsmp6 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb6 hxfrb6 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_top7 top7 VSS 0.010p                  $ 8 um M3 + 54 um M2, shifter to path and drive
cw_bot7 bot7 VSS 0.010p                  $ 11 um M3 + 54 um M2, shifter to path and drive
cw_hsmp7 hsmp7 VSS 0.006p                $ 40 um M3, inside the drive strip
cw_hxfrb7 hxfrb7 VSS 0.006p              $ 40 um M3, inside the drive strip
cw_hc0 hc0 VSS 0.018p                    $ 126 um M3, shifter to its DAC switches
cw_hcb0 hcb0 VSS 0.018p                  $ 126 um M3, shifter to its DAC switches
cw_hc1 hc1 VSS 0.014p                    $ 97 um M3, shifter to its DAC switches
cw_hcb1 hcb1 VSS 0.014p                  $ 97 um M3, shifter to its DAC switches
cw_hc2 hc2 VSS 0.010p                    $ 68 um M3, shifter to its DAC switches
cw_hcb2 hcb2 VSS 0.010p                  $ 68 um M3, shifter to its DAC switches
cw_hc3 hc3 VSS 0.006p                    $ 40 um M3, shifter to its DAC switches
cw_hcb3 hcb3 VSS 0.006p                  $ 40 um M3, shifter to its DAC switches
cw_hc4 hc4 VSS 0.002p                    $ 11 um M3, shifter to its DAC switches
cw_hcb4 hcb4 VSS 0.002p                  $ 11 um M3, shifter to its DAC switches
cw_hc5 hc5 VSS 0.003p                    $ 18 um M3, shifter to its DAC switches
cw_hcb5 hcb5 VSS 0.003p                  $ 18 um M3, shifter to its DAC switches
cw_hc6 hc6 VSS 0.007p                    $ 47 um M3, shifter to its DAC switches
cw_hcb6 hcb6 VSS 0.007p                  $ 47 um M3, shifter to its DAC switches
cw_hc7 hc7 VSS 0.011p                    $ 76 um M3, shifter to its DAC switches
cw_hcb7 hcb7 VSS 0.011p                  $ 76 um M3, shifter to its DAC switches
cw_hc8 hc8 VSS 0.015p                    $ 104 um M3, shifter to its DAC switches
cw_hcb8 hcb8 VSS 0.015p                  $ 104 um M3, shifter to its DAC switches
cw_hc9 hc9 VSS 0.019p                    $ 133 um M3, shifter to its DAC switches
cw_hcb9 hcb9 VSS 0.019p                  $ 133 um M3, shifter to its DAC switches

* switch drives
xph VDD VSS hsmp1 hsmp2 hsmp3 hsmp5 hsmp6 hsmp7 hxfrb1 hxfrb2 hxfrb3 hxfrb5 hxfrb6 hxfrb7
+ top1 top2 top3 top5 top6 top7 bot1 bot2 bot3 bot5 bot6 bot7 hts0 hts1 hts2 hts3 hts4 hph1n hph2 hemptyn htrack hshare hlatch TEST
+ samp1 sampb1 samp2 sampb2 samp3 sampb3 samp5 sampb5 samp6 sampb6 samp7 sampb7 xf1 xf2 xf3 xf5 xf6 xf7
+ topb1 topb2 topb3 topb5 topb6 topb7 botb1 botb2 botb3 botb5 botb6 botb7
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 cm1 cm1b cm2 cm2b emp empb trk trkb shr shrb lat testo testb
+ htestlow full fullb phases

* switch drive lines
cw_cm1 cm1 VSS 0.296p                    $ 1370 um M3 + 635 um M2, six paths
cw_cm1b cm1b VSS 0.325p                  $ 1370 um M3 + 822 um M2, six paths
cw_cm2 cm2 VSS 0.296p                    $ 1370 um M3 + 640 um M2, six paths
cw_cm2b cm2b VSS 0.326p                  $ 1370 um M3 + 828 um M2, six paths
cw_emp emp VSS 0.256p                    $ 1370 um M3 + 381 um M2, six paths, share
cw_empb empb VSS 0.368p                  $ 1370 um M3 + 1097 um M2, six paths, share
cw_samp1 samp1 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb1 sampb1 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf1 xf1 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb1 topb1 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb1 botb1 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_samp2 samp2 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb2 sampb2 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf2 xf2 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb2 topb2 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb2 botb2 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_samp3 samp3 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb3 sampb3 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf3 xf3 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb3 topb3 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb3 botb3 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_samp5 samp5 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb5 sampb5 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf5 xf5 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb5 topb5 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb5 botb5 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_samp6 samp6 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb6 sampb6 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf6 xf6 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb6 topb6 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb6 botb6 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_samp7 samp7 VSS 0.010p                $ 14 um M3 + 53 um M2, drive to path
cw_sampb7 sampb7 VSS 0.029p              $ 12 um M3 + 173 um M2, drive to path
cw_xf7 xf7 VSS 0.009p                    $ 5 um M3 + 55 um M2, drive to path
cw_topb7 topb7 VSS 0.028p                $ 7 um M3 + 175 um M2, drive to path
cw_botb7 botb7 VSS 0.029p                $ 10 um M3 + 174 um M2, drive to path
cw_s0 s0 VSS 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb0 sb0 VSS 0.004p                    $ 24 um M3 + 4 um M2, taps to both muxes
cw_s1 s1 VSS 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb1 sb1 VSS 0.004p                    $ 24 um M3 + 4 um M2, taps to both muxes
cw_s2 s2 VSS 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb2 sb2 VSS 0.004p                    $ 24 um M3 + 4 um M2, taps to both muxes
cw_s3 s3 VSS 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb3 sb3 VSS 0.004p                    $ 24 um M3 + 4 um M2, taps to both muxes
cw_s4 s4 VSS 0.004p                      $ 24 um M3 + 4 um M2, taps to both muxes
cw_sb4 sb4 VSS 0.004p                    $ 24 um M3 + 4 um M2, taps to both muxes
cw_testo testo VSS 0.002p                $ 1 um M3 + 11 um M2, test select
cw_testb testb VSS 0.002p                $ 1 um M3 + 11 um M2, test select
cw_full full VSS 0.002p                  $ 1 um M3 + 11 um M2, large test group
cw_fullb fullb VSS 0.002p                $ 1 um M3 + 11 um M2, large test group
cw_htestlow htestlow VSS 0.001p          $ 8 um M3, inside the test select
cw_testlow TESTLOW VSS 0.097p            $ 613 um M3 + 60 um M2, logic to the test select
cw_testlowb TESTLOWB VSS 0.097p          $ 613 um M3 + 60 um M2, logic to the test select
cw_trk trk VSS 0.033p                    $ 190 um M3 + 40 um M2, share and preamp
cw_trkb trkb VSS 0.033p                  $ 190 um M3 + 40 um M2, share and preamp
cw_shr shr VSS 0.033p                    $ 190 um M3 + 40 um M2, share and preamp
cw_shrb shrb VSS 0.033p                  $ 190 um M3 + 40 um M2, share and preamp
cw_lat lat VSS 0.050p                    $ 285 um M3 + 56 um M2, latch

* bias and references
xbias VDD VSS EN ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias
xref VDD VSS REFP REFN l0 l1 l2 l3 l4 vmid_s vmid_r vmid_x vocm refladder

* bias and reference lines
cw_vmid_s vmid_s VSS 0.266p              $ 1370 um M3 + 445 um M2, six paths
cw_vmid_r vmid_r VSS 0.252p              $ 1370 um M3 + 359 um M2, six paths
cw_vocm vocm VSS 0.284p                  $ 1370 um M3 + 558 um M2, six paths, share, preamp
cw_ib4 ib4 VSS 0.113p                    $ 553 um M3 + 215 um M2, path 1
cw_ib5 ib5 VSS 0.035p                    $ 5 um M3 + 215 um M2, path 2
cw_ib6 ib6 VSS 0.111p                    $ 543 um M3 + 215 um M2, path 3
cw_ib7 ib7 VSS 0.074p                    $ 279 um M3 + 215 um M2, path 5
cw_ib8 ib8 VSS 0.072p                    $ 269 um M3 + 215 um M2, path 6
cw_ib9 ib9 VSS 0.151p                    $ 817 um M3 + 215 um M2, path 7
cw_l0 l0 VSS 0.036p                      $ 179 um M3 + 64 um M2, ladder to mux 1
cw_l1 l1 VSS 0.036p                      $ 179 um M3 + 64 um M2, ladder to mux 1
cw_l2 l2 VSS 0.036p                      $ 179 um M3 + 64 um M2, ladder to mux 1
cw_l3 l3 VSS 0.036p                      $ 179 um M3 + 64 um M2, ladder to mux 1
cw_l4 l4 VSS 0.036p                      $ 179 um M3 + 64 um M2, ladder to mux 1
cw_vmid_x vmid_x VSS 0.005p              $ 22 um M3 + 14 um M2, ladder to bridge
cw_ib0 ib0 VSS 0.073p                    $ 440 um M3 + 65 um M2, buffer 1
cw_ib1 ib1 VSS 0.067p                    $ 395 um M3 + 65 um M2, buffer 2
cw_ib2 ib2 VSS 0.025p                    $ 110 um M3 + 60 um M2, DAC buffer
cw_ib3 ib3 VSS 0.141p                    $ 780 um M3 + 190 um M2, preamp

* transmitter 1
xmux1 VDD VSS l0 l1 l2 l3 l4 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx1in txmux
xbuf1 VDD VSS ib0 tx1in tx1 txbuf
cw_tx1in tx1in VSS 0.021p                $ 138 um M3 + 5 um M2, mux to buffer
cw_tx1 tx1 VSS 0.003p                    $ 10 um M3 + 12 um M2, buffer to bridge

* transmitter 2, taps in reverse order
xdac VDD VSS REFP REFN hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0 hcb9 hcb8 hcb7 hcb6 hcb5 hcb4 hcb3 hcb2 hcb1 hcb0 vd dac
xdbuf VDD VSS ib2 vd vdb dacbuf
xlad2 VDD VSS vdb REFN t0 t1 t2 t3 t4 tx2ladder
xmux2 VDD VSS t4 t3 t2 t1 t0 s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 tx2in txmux
xbuf2 VDD VSS ib1 tx2in tx2 txbuf
cw_t0 t0 VSS 0.013p                      $ 78 um M3 + 9 um M2, ladder 2 to mux 2
cw_t1 t1 VSS 0.013p                      $ 78 um M3 + 9 um M2, ladder 2 to mux 2
cw_t2 t2 VSS 0.013p                      $ 78 um M3 + 9 um M2, ladder 2 to mux 2
cw_t3 t3 VSS 0.013p                      $ 78 um M3 + 9 um M2, ladder 2 to mux 2
cw_t4 t4 VSS 0.013p                      $ 78 um M3 + 9 um M2, ladder 2 to mux 2
cw_tx2in tx2in VSS 0.018p                $ 117 um M3 + 5 um M2, mux to buffer
cw_tx2 tx2 VSS 0.010p                    $ 55 um M3 + 13 um M2, buffer to bridge
cw_vd vd VSS 0.057p                      $ 190 um M3 + 190 um M2, DAC to buffer
cw_vdb vdb VSS 0.002p                    $ 5 um M3 + 6 um M2, buffer to ladder 2

* bridge, X is the sense pin itself
xbr VDD VSS tx1 tx2 SENSE TXS testo testb vmid_x full fullb bridge
cw_sense sense VSS 0.246p                $ 1370 um M3 + 317 um M2, X, six paths

* paths; the 0.7 weights add EXT to the integrator
* Every path samples X on its P side, and the negative weights cross their outputs into the share, so
* a drawn path's own offset cancels against its pair's instead of adding six times.
xpath1 VDD VSS ib4 SENSE vmid_s vmid_r vocm o1p o1n o1p o1n samp1 sampb1 bot1 botb1 top1 topb1 xf1 emp empb cm1 cm1b cm2 cm2b path
xpath2 VDD VSS ib5 SENSE vmid_s vmid_r vocm o2p o2n vocm vocm samp2 sampb2 bot2 botb2 top2 topb2 xf2 emp empb cm1 cm1b cm2 cm2b path
xpath3 VDD VSS ib6 SENSE vmid_s vmid_r vocm o3p o3n o3p o3n samp3 sampb3 bot3 botb3 top3 topb3 xf3 emp empb cm1 cm1b cm2 cm2b path
xpath5 VDD VSS ib7 SENSE vmid_s vmid_r vocm o5p o5n o5p o5n samp5 sampb5 bot5 botb5 top5 topb5 xf5 emp empb cm1 cm1b cm2 cm2b path
xpath6 VDD VSS ib8 SENSE vmid_s vmid_r vocm o6p o6n vocm vocm samp6 sampb6 bot6 botb6 top6 topb6 xf6 emp empb cm1 cm1b cm2 cm2b path
xpath7 VDD VSS ib9 SENSE vmid_s vmid_r vocm o7p o7n o7p o7n samp7 sampb7 bot7 botb7 top7 topb7 xf7 emp empb cm1 cm1b cm2 cm2b path

* path outputs
cw_o1p o1p VSS 0.187p                    $ 1160 um M3 + 136 um M2, to the share
cw_o1n o1n VSS 0.187p                    $ 1160 um M3 + 136 um M2, to the share
cw_o2p o2p VSS 0.109p                    $ 612 um M3 + 136 um M2, to the share
cw_o2n o2n VSS 0.109p                    $ 612 um M3 + 136 um M2, to the share
cw_o3p o3p VSS 0.030p                    $ 64 um M3 + 136 um M2, to the share
cw_o3n o3n VSS 0.030p                    $ 64 um M3 + 136 um M2, to the share
cw_o5p o5p VSS 0.148p                    $ 886 um M3 + 136 um M2, to the share
cw_o5n o5n VSS 0.148p                    $ 886 um M3 + 136 um M2, to the share
cw_o6p o6p VSS 0.070p                    $ 338 um M3 + 136 um M2, to the share
cw_o6n o6n VSS 0.070p                    $ 338 um M3 + 136 um M2, to the share
cw_o7p o7p VSS 0.054p                    $ 224 um M3 + 140 um M2, to the share
cw_o7n o7n VSS 0.054p                    $ 224 um M3 + 140 um M2, to the share

* decision
xshare VDD VSS vocm o1p o1n o2p o2n o3p o3n o5n o5p o6n o6p o7n o7p trk trkb shr shrb emp empb shp shn share
* the preamplifier stores its offset while the share capacitors track
xpre VDD VSS ib3 vocm shp shn pop pon shrb shr preamp
xlatch VDD VSS pop pon lat q qb latch
xlsd VDD VDDD VSS q DEC lsdown
cw_shp shp VSS 0.006p                    $ 20 um M3 + 23 um M2, preamp
cw_shn shn VSS 0.006p                    $ 20 um M3 + 23 um M2, preamp
cw_pop pop VSS 0.003p                    $ 20 um M3 + 3 um M2, latch
cw_pon pon VSS 0.003p                    $ 20 um M3 + 3 um M2, latch
cw_q q VSS 0.002p                        $ 10 um M3 + 6 um M2, shifter
cw_dec DEC VSS 0.074p                    $ 385 um M3 + 120 um M2, logic

.ends frontend
