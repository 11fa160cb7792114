* phases: level-shifted control lines to delayed and complementary switch drives

* gate library
.subckt phases_inv A Y VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u       $ minimum HV gate
xp Y A VDD VDD sg13_hv_pmos w=2.5u l=0.4u      $ balances the NMOS
.ends

.subckt phases_nand A B Y VDD VSS
xna Y A m VSS sg13_hv_nmos w=1u l=0.45u        $ weak in series: a slow fall adds to the share margin
xnb m B VSS VSS sg13_hv_nmos w=1u l=0.45u
xpa Y A VDD VDD sg13_hv_pmos w=2.5u l=0.4u
xpb Y B VDD VDD sg13_hv_pmos w=2.5u l=0.4u
.ends

.subckt phases_nor A B Y VDD VSS
xna Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
xnb Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
xpa m A VDD VDD sg13_hv_pmos w=5u l=0.4u       $ two in series: twice the inverter's width
xpb Y B m VDD sg13_hv_pmos w=5u l=0.4u
.ends

* strong pair for wide fan-out: AN is the complement of A, AP follows A
.subckt phases_drive A AN AP VDD VSS
x1 A m VDD VSS phases_inv
xn2 AP m VSS VSS sg13_hv_nmos w=4u l=0.45u     $ fan-out of six blocks
xp2 AP m VDD VDD sg13_hv_pmos w=10u l=0.4u
xn3 AN AP VSS VSS sg13_hv_nmos w=4u l=0.45u
xp3 AN AP VDD VDD sg13_hv_pmos w=10u l=0.4u
.ends

* one path's sample and transfer drives
* The sample closes after the top-plate reset opens and opens after the bottom plate, on both edges
* behind an RC delay of about 2 ns: the level shifters rise in 0.3 ns but fall 1.1 to 2.7 ns late.
.subckt phases_path VDD VSS SAMP XFERB TOP BOT SD SDB XF TOPB BOTB
xrs SAMP sr VSS rppd w=0.5u l=58u b=0          $ 60 kOhm
xcs sr VSS cap_cmim w=5.7u l=5.7u              $ 50 fF: tau 3 ns, at least 2.4 ns at ff, -40 C
xsb sr SDB VDD VSS phases_inv
xsa SDB SD VDD VSS phases_inv
xxf XFERB XF VDD VSS phases_inv
xtopb TOP TOPB VDD VSS phases_inv
xbotb BOT BOTB VDD VSS phases_inv
.ends

* share drive
* SHARE makes only once TRACK's PMOS gate has risen past the NAND's trip, because TRACK breaks on the
* same clock edge and its level shifter falls up to 2.2 ns after SHARE's rises.
.subckt phases_share A TRKB AN AP VDD VSS
xg A TRKB m VDD VSS phases_nand
xn2 AP m VSS VSS sg13_hv_nmos w=4u l=0.45u
xp2 AP m VDD VDD sg13_hv_pmos w=10u l=0.4u
xn3 AN AP VSS VSS sg13_hv_nmos w=4u l=0.45u
xp3 AN AP VDD VDD sg13_hv_pmos w=10u l=0.4u
.ends

* CMFB phase pair
* Each phase makes only once the other's drive has fallen below the NOR's trip, because both lines
* change on the same clock edge and the level shifters fall 1.1 to 2.7 ns after they rise.
.subckt phases_cmfb PH1N PH2 CM1 CM1B CM2 CM2B VDD VSS
xi PH2 ph2n VDD VSS phases_inv
xg1 PH1N CM2 g1 VDD VSS phases_nor
xg2 ph2n CM1 g2 VDD VSS phases_nor
xd1 g1 CM1B CM1 VDD VSS phases_drive
xd2 g2 CM2B CM2 VDD VSS phases_drive
.ends

* transmitter tap: breaks behind the short delay and makes behind the long one
* The break must come at least 3 ns after every sample has opened (5.7 ns after the clock edge at
* ss, 125 C), and the make must follow the break by more than the level shifter's 2.4 ns skew.
.subckt phases_tap A S SB VDD VSS
xr1 A a1 VSS rppd w=0.5u l=77u b=0             $ 40 kOhm
xc1 a1 VSS cap_cmim w=11.5u l=11.5u            $ 200 fF: tau 8 ns, break about 6 ns late
xr2 A a2 VSS rppd w=0.5u l=144u b=0            $ 75 kOhm, at least 2 ns behind the break with bcs passives
xc2 a2 VSS cap_cmim w=11.5u l=11.5u            $ 200 fF: tau 15 ns, make about 10 ns late
xi1 a1 n1 VDD VSS phases_inv
xi2 a2 n2 VDD VSS phases_inv
xg n1 n2 S VDD VSS phases_nor
xo S SB VDD VSS phases_inv
.ends

.subckt phases VDD VSS SAMP1 SAMP2 SAMP3 SAMP5 SAMP6 SAMP7
+ XFERB1 XFERB2 XFERB3 XFERB5 XFERB6 XFERB7 TOP1 TOP2 TOP3 TOP5 TOP6 TOP7 BOT1 BOT2 BOT3 BOT5 BOT6 BOT7
+ TS0 TS1 TS2 TS3 TS4 PH1N PH2 EMPTYN TRACK SHARE LATCH TEST
+ SD1 SDB1 SD2 SDB2 SD3 SDB3 SD5 SDB5 SD6 SDB6 SD7 SDB7 XF1 XF2 XF3 XF5 XF6 XF7
+ TOPB1 TOPB2 TOPB3 TOPB5 TOPB6 TOPB7 BOTB1 BOTB2 BOTB3 BOTB5 BOTB6 BOTB7
+ S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 CM1 CM1B CM2 CM2B EMP EMPB TRK TRKB SHR SHRB LAT TESTO TESTB TESTLOW FULL FULLB

* per-path drives
xp1 VDD VSS SAMP1 XFERB1 TOP1 BOT1 SD1 SDB1 XF1 TOPB1 BOTB1 phases_path
xp2 VDD VSS SAMP2 XFERB2 TOP2 BOT2 SD2 SDB2 XF2 TOPB2 BOTB2 phases_path
xp3 VDD VSS SAMP3 XFERB3 TOP3 BOT3 SD3 SDB3 XF3 TOPB3 BOTB3 phases_path
xp5 VDD VSS SAMP5 XFERB5 TOP5 BOT5 SD5 SDB5 XF5 TOPB5 BOTB5 phases_path
xp6 VDD VSS SAMP6 XFERB6 TOP6 BOT6 SD6 SDB6 XF6 TOPB6 BOTB6 phases_path
xp7 VDD VSS SAMP7 XFERB7 TOP7 BOT7 SD7 SDB7 XF7 TOPB7 BOTB7 phases_path

* transmitter taps, well after the samples open, break before make
xt0 TS0 S0 SB0 VDD VSS phases_tap
xt1 TS1 S1 SB1 VDD VSS phases_tap
xt2 TS2 S2 SB2 VDD VSS phases_tap
xt3 TS3 S3 SB3 VDD VSS phases_tap
xt4 TS4 S4 SB4 VDD VSS phases_tap

* lines with fan-out to every path
xcm PH1N PH2 CM1 CM1B CM2 CM2B VDD VSS phases_cmfb
xf1 EMPTYN EMP EMPB VDD VSS phases_drive
xf2 TRACK TRKB TRK VDD VSS phases_drive
xf3 SHARE TRKB SHRB SHR VDD VSS phases_share
xf5 LATCH latb VDD VSS phases_inv
xf6 latb LAT VDD VSS phases_inv

* test select
* TESTO joins Ctest's small group, FULL its large group as well unless the low setting is selected.
xe1 TEST TESTB VDD VSS phases_inv
xe2 TESTB TESTO VDD VSS phases_inv
xe3 TESTB TESTLOW FULL VDD VSS phases_nor
xe4 FULL FULLB VDD VSS phases_inv
.ends phases
