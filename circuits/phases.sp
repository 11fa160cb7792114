* phases: level-shifted control lines to complementary switch drives

* gate library
.subckt phases_inv A Y VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=1u l=0.45u       $ minimum HV gate
xp Y A VDD VDD sg13_hv_pmos w=2.5u l=0.4u      $ balances the NMOS
.ends

.subckt phases_slow A Y VDD VSS
xn Y A VSS VSS sg13_hv_nmos w=0.5u l=2u        $ long channel sets about 1 ns per stage
xp Y A VDD VDD sg13_hv_pmos w=1.2u l=2u        $ matches the NMOS edge
.ends

* two slow stages, both edges late
.subckt phases_delay A Y VDD VSS
x1 A m VDD VSS phases_slow
x2 m Y VDD VSS phases_slow
.ends

* two very slow stages for the transmitter taps
.subckt phases_lag A Y VDD VSS
xn1 m A VSS VSS sg13_hv_nmos w=0.5u l=4u       $ about 2 ns per stage
xp1 m A VDD VDD sg13_hv_pmos w=1.2u l=4u
xn2 Y m VSS VSS sg13_hv_nmos w=0.5u l=4u
xp2 Y m VDD VDD sg13_hv_pmos w=1.2u l=4u
.ends

* late make, early break; YB is the complement
.subckt phases_make A Y YB VDD VSS
x1 A late VDD VSS phases_lag
xn1 YB A m VSS sg13_hv_nmos w=2u l=0.45u       $ doubled for the stack
xn2 m late VSS VSS sg13_hv_nmos w=2u l=0.45u
xp1 YB A VDD VDD sg13_hv_pmos w=2.5u l=0.4u
xp2 YB late VDD VDD sg13_hv_pmos w=2.5u l=0.4u
x2 YB Y VDD VSS phases_inv
.ends

* strong pair for wide fan-out: AN is the complement of A, AP follows A
.subckt phases_drive A AN AP VDD VSS
x1 A m VDD VSS phases_inv
xn2 AP m VSS VSS sg13_hv_nmos w=4u l=0.45u     $ fan-out of six blocks
xp2 AP m VDD VDD sg13_hv_pmos w=10u l=0.4u
xn3 AN AP VSS VSS sg13_hv_nmos w=4u l=0.45u
xp3 AN AP VDD VDD sg13_hv_pmos w=10u l=0.4u
.ends

.subckt phases VDD VSS SAMP1 SAMP2 SAMP3 SAMP5 SAMP6 SAMP7
+ BOTN1 BOTN2 BOTN3 BOTN5 BOTN6 BOTN7 TOPN1 TOPN2 TOPN3 TOPN5 TOPN6 TOPN7
+ XFER1 XFER2 XFER3 XFER5 XFER6 XFER7 TS0 TS1 TS2 TS3 TS4 PH1N PH2 EMPTYN TRACK SHARE LATCH
+ C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 TEST
+ SD1 SDB1 SD2 SDB2 SD3 SDB3 SD5 SDB5 SD6 SDB6 SD7 SDB7
+ BOT1 BOT2 BOT3 BOT5 BOT6 BOT7 TOP1 TOP2 TOP3 TOP5 TOP6 TOP7
+ XFERB1 XFERB2 XFERB3 XFERB5 XFERB6 XFERB7
+ S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 CM1 CM1B CM2 CM2B EMP EMPB TRK TRKB SHR SHRB AZ AZB LAT
+ DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 TESTO TESTB

* samples two delay cells late: the level shifters fall 1.5 to 2.5 ns behind their rise, and every
* bottom plate must open first
xsd1 SAMP1 sm1 VDD VSS phases_delay
xse1 sm1 sl1 VDD VSS phases_delay
xsb1 sl1 SDB1 VDD VSS phases_inv
xsa1 SDB1 SD1 VDD VSS phases_inv
xsd2 SAMP2 sm2 VDD VSS phases_delay
xse2 sm2 sl2 VDD VSS phases_delay
xsb2 sl2 SDB2 VDD VSS phases_inv
xsa2 SDB2 SD2 VDD VSS phases_inv
xsd3 SAMP3 sm3 VDD VSS phases_delay
xse3 sm3 sl3 VDD VSS phases_delay
xsb3 sl3 SDB3 VDD VSS phases_inv
xsa3 SDB3 SD3 VDD VSS phases_inv
xsd5 SAMP5 sm5 VDD VSS phases_delay
xse5 sm5 sl5 VDD VSS phases_delay
xsb5 sl5 SDB5 VDD VSS phases_inv
xsa5 SDB5 SD5 VDD VSS phases_inv
xsd6 SAMP6 sm6 VDD VSS phases_delay
xse6 sm6 sl6 VDD VSS phases_delay
xsb6 sl6 SDB6 VDD VSS phases_inv
xsa6 SDB6 SD6 VDD VSS phases_inv
xsd7 SAMP7 sm7 VDD VSS phases_delay
xse7 sm7 sl7 VDD VSS phases_delay
xsb7 sl7 SDB7 VDD VSS phases_inv
xsa7 SDB7 SD7 VDD VSS phases_inv

* complements of the other path switches; bottom and top plate lines arrive active-low
xbot1 BOTN1 BOT1 VDD VSS phases_inv
xbot2 BOTN2 BOT2 VDD VSS phases_inv
xbot3 BOTN3 BOT3 VDD VSS phases_inv
xbot5 BOTN5 BOT5 VDD VSS phases_inv
xbot6 BOTN6 BOT6 VDD VSS phases_inv
xbot7 BOTN7 BOT7 VDD VSS phases_inv
xtop1 TOPN1 TOP1 VDD VSS phases_inv
xtop2 TOPN2 TOP2 VDD VSS phases_inv
xtop3 TOPN3 TOP3 VDD VSS phases_inv
xtop5 TOPN5 TOP5 VDD VSS phases_inv
xtop6 TOPN6 TOP6 VDD VSS phases_inv
xtop7 TOPN7 TOP7 VDD VSS phases_inv
xxfer1 XFER1 XFERB1 VDD VSS phases_inv
xxfer2 XFER2 XFERB2 VDD VSS phases_inv
xxfer3 XFER3 XFERB3 VDD VSS phases_inv
xxfer5 XFER5 XFERB5 VDD VSS phases_inv
xxfer6 XFER6 XFERB6 VDD VSS phases_inv
xxfer7 XFER7 XFERB7 VDD VSS phases_inv

* transmitter taps move well after the samples open, break before make
xtl0 TS0 tl0 VDD VSS phases_lag
xtd0 tl0 tm0 VDD VSS phases_delay
xtm0 tm0 S0 SB0 VDD VSS phases_make
xtl1 TS1 tl1 VDD VSS phases_lag
xtd1 tl1 tm1 VDD VSS phases_delay
xtm1 tm1 S1 SB1 VDD VSS phases_make
xtl2 TS2 tl2 VDD VSS phases_lag
xtd2 tl2 tm2 VDD VSS phases_delay
xtm2 tm2 S2 SB2 VDD VSS phases_make
xtl3 TS3 tl3 VDD VSS phases_lag
xtd3 tl3 tm3 VDD VSS phases_delay
xtm3 tm3 S3 SB3 VDD VSS phases_make
xtl4 TS4 tl4 VDD VSS phases_lag
xtd4 tl4 tm4 VDD VSS phases_delay
xtm4 tm4 S4 SB4 VDD VSS phases_make

* lines with fan-out to every path
xc1 PH1N CM1 CM1B VDD VSS phases_drive
xc2 PH2 CM2B CM2 VDD VSS phases_drive
xf1 EMPTYN EMP EMPB VDD VSS phases_drive
xf2 TRACK TRKB TRK VDD VSS phases_drive
xf3 SHARE SHRB SHR VDD VSS phases_drive
xf4 SHARE AZ AZB VDD VSS phases_drive
xf5 LATCH latb VDD VSS phases_inv
xf6 latb LAT VDD VSS phases_inv

* code complements and test select
xdb9 C9 DB9 VDD VSS phases_inv
xdb8 C8 DB8 VDD VSS phases_inv
xdb7 C7 DB7 VDD VSS phases_inv
xdb6 C6 DB6 VDD VSS phases_inv
xdb5 C5 DB5 VDD VSS phases_inv
xdb4 C4 DB4 VDD VSS phases_inv
xdb3 C3 DB3 VDD VSS phases_inv
xdb2 C2 DB2 VDD VSS phases_inv
xdb1 C1 DB1 VDD VSS phases_inv
xdb0 C0 DB0 VDD VSS phases_inv
xe1 TEST TESTB VDD VSS phases_inv
xe2 TESTB TESTO VDD VSS phases_inv
.ends phases
