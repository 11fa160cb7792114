* dac: 10-bit R-2R between REFN and REFP

.subckt dac VDD VSS REFP REFN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 VD

* termination
XRT1 N0  T1  VSS rppd w=2u l=307.2u b=0            ; R unit, 40k
XRT2 T1  T2  VSS rppd w=2u l=306.6u b=0            ; R unit less 85 ohm, the switch's share of 2R
XMT  T2  VDD REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; always on, same as a REFN switch

* bit 0
XRA0 N0   A0  VSS rppd w=2u l=307.2u b=0 ; R unit, 40k, so switch Ron drift stays under 0.2% of 2R; 2u wide, because at 1u the midscale DNL had a sigma of 0.67 LSB
XRB0 A0  S0  VSS rppd w=2u l=306.6u b=0 ; R unit less 85 ohm, the switch's share of 2R
XMN0 S0  DB0 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; 80 ohm to REFN at 0.5 V
XMP0 S0  D0  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; TG at 1.75 V, 90 ohm to match the REFN side
XMQ0 S0  DB0 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; pmos half of the REFP gate
XRS0 N0   N1   VSS rppd w=2u l=307.2u b=0 ; series R unit

* bit 1
XRA1 N1   A1  VSS rppd w=2u l=307.2u b=0 ; same
XRB1 A1  S1  VSS rppd w=2u l=306.6u b=0 ; same
XMN1 S1  DB1 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP1 S1  D1  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ1 S1  DB1 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS1 N1   N2   VSS rppd w=2u l=307.2u b=0 ; same

* bit 2
XRA2 N2   A2  VSS rppd w=2u l=307.2u b=0 ; same
XRB2 A2  S2  VSS rppd w=2u l=306.6u b=0 ; same
XMN2 S2  DB2 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP2 S2  D2  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ2 S2  DB2 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS2 N2   N3   VSS rppd w=2u l=307.2u b=0 ; same

* bit 3
XRA3 N3   A3  VSS rppd w=2u l=307.2u b=0 ; same
XRB3 A3  S3  VSS rppd w=2u l=306.6u b=0 ; same
XMN3 S3  DB3 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP3 S3  D3  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ3 S3  DB3 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS3 N3   N4   VSS rppd w=2u l=307.2u b=0 ; same

* bit 4
XRA4 N4   A4  VSS rppd w=2u l=307.2u b=0 ; same
XRB4 A4  S4  VSS rppd w=2u l=306.6u b=0 ; same
XMN4 S4  DB4 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP4 S4  D4  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ4 S4  DB4 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS4 N4   N5   VSS rppd w=2u l=307.2u b=0 ; same

* bit 5
XRA5 N5   A5  VSS rppd w=2u l=307.2u b=0 ; same
XRB5 A5  S5  VSS rppd w=2u l=306.6u b=0 ; same
XMN5 S5  DB5 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP5 S5  D5  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ5 S5  DB5 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS5 N5   N6   VSS rppd w=2u l=307.2u b=0 ; same

* bit 6
XRA6 N6   A6  VSS rppd w=2u l=307.2u b=0 ; same
XRB6 A6  S6  VSS rppd w=2u l=306.6u b=0 ; same
XMN6 S6  DB6 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP6 S6  D6  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ6 S6  DB6 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS6 N6   N7   VSS rppd w=2u l=307.2u b=0 ; same

* bit 7
XRA7 N7   A7  VSS rppd w=2u l=307.2u b=0 ; same
XRB7 A7  S7  VSS rppd w=2u l=306.6u b=0 ; same
XMN7 S7  DB7 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP7 S7  D7  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ7 S7  DB7 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS7 N7   N8   VSS rppd w=2u l=307.2u b=0 ; same

* bit 8
XRA8 N8   A8  VSS rppd w=2u l=307.2u b=0 ; same
XRB8 A8  S8  VSS rppd w=2u l=306.6u b=0 ; same
XMN8 S8  DB8 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP8 S8  D8  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ8 S8  DB8 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same
XRS8 N8   VD   VSS rppd w=2u l=307.2u b=0 ; same

* bit 9
XRA9 VD   A9  VSS rppd w=2u l=307.2u b=0 ; same
XRB9 A9  S9  VSS rppd w=2u l=306.6u b=0 ; same
XMN9 S9  DB9 REFN VSS sg13_hv_nmos w=20u l=0.45u ng=4 ; same
XMP9 S9  D9  REFP VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; same
XMQ9 S9  DB9 REFP VDD sg13_hv_pmos w=64u l=0.4u ng=16 ; same

.ends dac
