* Integrator OTA: folded cascode, PMOS input, switched-capacitor CMFB

.subckt ota VDD VSS IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B

* bias
XMPB  IB  IB  VDD VDD sg13_hv_pmos w=8u  l=2u ng=1    $ diode unit for the 10 uA sink, L=2 for mirror accuracy
XMPCN VCN IB  VDD VDD sg13_hv_pmos w=8u  l=2u ng=1    $ one unit, 10 uA into the NMOS cascode diode
XMPBN VBN IB  VDD VDD sg13_hv_pmos w=8u  l=2u ng=1    $ one unit, 10 uA into the sink reference
XMNCN VCN VCN VSS VSS sg13_hv_nmos w=1u  l=4u ng=1    $ weak diode puts VCN near 1.4 V, keeping the sinks out of triode
XMNBN VBN VBN VSS VSS sg13_hv_nmos w=4u  l=6u ng=1    $ 1/11 of a sink at its length, so VBN is the gate voltage the sinks want
XMNCP VCP VBN VSS VSS sg13_hv_nmos w=4u  l=6u ng=1    $ copies 10 uA from the sink reference
XMPCP VCP VCP VDD VDD sg13_hv_pmos w=2u  l=2u ng=1    $ weak diode puts VCP about 1.4 V below VDD

* tail and input pair
XMPT  TAIL IB  VDD  VDD  sg13_hv_pmos w=128u l=2u ng=16 $ 16 units, 160 uA
* Each side is drawn as four parts of six fingers in the order A B B A A B B A, for one centroid;
* together they keep the single device's W = 192u, L = 2u and 24 fingers.
XMPIP0 FOLDN INP TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6 $ L=2 halves the length mismatch's share; Cin about 1.2 pF; source-tied well
XMPIP1 FOLDN INP TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6
XMPIP2 FOLDN INP TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6
XMPIP3 FOLDN INP TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6
XMPIN0 FOLDP INN TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6 $ matches XMPIP
XMPIN1 FOLDP INN TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6
XMPIN2 FOLDP INN TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6
XMPIN3 FOLDP INN TAIL TAIL sg13_hv_pmos w=48u l=2u ng=6

* folding sinks on the CMFB node
* Their current mismatch reaches the input through gm_sink/gm_in of about 0.7, so they are long and
* large.
XMNSP FOLDP CMN VSS VSS sg13_hv_nmos w=44u l=6u ng=4  $ 110 uA at about 0.45 V overdrive, 264 um2
XMNSN FOLDN CMN VSS VSS sg13_hv_nmos w=44u l=6u ng=4  $ matches XMNSP

* cascodes and tops
XMNKP OUTP VCN FOLDP VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ 30 uA at low overdrive for the 0.9 V output low end
XMNKN OUTN VCN FOLDN VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ matches XMNKP
XMPKP OUTP VCP TOPP VDD sg13_hv_pmos w=16u l=0.5u ng=4 $ 30 uA at low overdrive for the 2.1 V output high end at 3.0 V
XMPKN OUTN VCP TOPN VDD sg13_hv_pmos w=16u l=0.5u ng=4 $ matches XMPKP
XMPUP TOPP IB VDD VDD sg13_hv_pmos w=48u l=4u ng=6     $ 30 uA at the unit's W/L, long for matching
XMPUN TOPN IB VDD VDD sg13_hv_pmos w=48u l=4u ng=6     $ matches XMPUP

* CMFB sense capacitors
XCCP OUTP CMN cap_cmim w=8.1u l=8.1u                   $ 100 fF, holds VOCM - VBN between refreshes
XCCN OUTN CMN cap_cmim w=8.1u l=8.1u                   $ matches XCCP

* CMFB refresh capacitors
XCSP SAP SBP cap_cmim w=8.1u l=8.1u                    $ 100 fF, equal to Cc so each refresh halves the error
XCSN SAN SBN cap_cmim w=8.1u l=8.1u                    $ matches XCSP

* refresh switches, PH1: Cs to VOCM and VBN
XS1PN SAP PH1  VOCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, 100 fF settles in a few ns
XS1PP SAP PH1B VOCM VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 $ minimum
XS1NN SAN PH1  VOCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XS1NP SAN PH1B VOCM VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 $ minimum
XS1PB SBP PH1  VBN  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ VBN near 1.1 V, NMOS alone suffices
XS1NB SBN PH1  VBN  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ same

* refresh switches, PH2: Cs across Cc
XS2PN SAP PH2  OUTP VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum; the output swings 0.9..2.1 V, so a full gate
XS2PP SAP PH2B OUTP VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 $ minimum
XS2NN SAN PH2  OUTN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum
XS2NP SAN PH2B OUTN VDD sg13_hv_pmos w=1u   l=0.4u  ng=1 $ minimum
XS2PB SBP PH2  CMN  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ CMN near 1.1 V
XS2NB SBN PH2  CMN  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ same

* CMN keeper
* CMN has no DC path through the capacitors, so a 1 Mohm leak to VBN gives the operating point a
* defined start; it is slow against the 8 MHz refresh (about 0.6 Mohm) and only scales the CM error.
XRLK CMN VBN VSS rhigh w=0.5u l=33.8u b=9                 $ 735 squares, 1 Mohm

.ends ota
