* tx2ladder: TX2 tap string from REFN to VD

.subckt tx2ladder VDD VSS VD REFN T0 T1 T2 T3 T4

* string, 20 units of 1.1k
XR01 REFN N01 VSS rppd w=2u l=8.2u b=0  ; unit 1.1k, 22k in all keeps the dacbuf load under 50 uA
XR02 N01  N02 VSS rppd w=2u l=8.2u b=0  ; unit
XR03 N02  T1  VSS rppd w=2u l=8.2u b=0  ; unit
XR04 T1   N04 VSS rppd w=2u l=8.2u b=0  ; unit
XR05 N04  N05 VSS rppd w=2u l=8.2u b=0  ; unit
XR06 N05  N06 VSS rppd w=2u l=8.2u b=0  ; unit
XR07 N06  N07 VSS rppd w=2u l=8.2u b=0  ; unit
XR08 N07  N08 VSS rppd w=2u l=8.2u b=0  ; unit
XR09 N08  N09 VSS rppd w=2u l=8.2u b=0  ; unit
XR10 N09  T2  VSS rppd w=2u l=8.2u b=0  ; unit
XR11 T2   N11 VSS rppd w=2u l=8.2u b=0  ; unit
XR12 N11  N12 VSS rppd w=2u l=8.2u b=0  ; unit
XR13 N12  N13 VSS rppd w=2u l=8.2u b=0  ; unit
XR14 N13  N14 VSS rppd w=2u l=8.2u b=0  ; unit
XR15 N14  N15 VSS rppd w=2u l=8.2u b=0  ; unit
XR16 N15  N16 VSS rppd w=2u l=8.2u b=0  ; unit
XR17 N16  T3  VSS rppd w=2u l=8.2u b=0  ; unit
XR18 T3   N18 VSS rppd w=2u l=8.2u b=0  ; unit
XR19 N18  N19 VSS rppd w=2u l=8.2u b=0  ; unit
XR20 N19  VD  VSS rppd w=2u l=8.2u b=0  ; unit

* end straps
* T0 and T4 leave the string ends on their own straps, so the 50 uA string current drops nothing in them.
XRT0 REFN T0  VSS rppd w=4u l=1u b=0    ; 80 ohm, carries only the mux charge
XRT4 VD   T4  VSS rppd w=4u l=1u b=0    ; same
.ends tx2ladder
