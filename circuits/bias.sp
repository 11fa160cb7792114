* bias: self-biased beta multiplier with start-up and enable

.subckt bias VDD VSS EN IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9

* enable inverter
XMI1 ENB EN  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    ; logic only
XMI2 ENB EN  VDD VDD sg13_hv_pmos w=2u l=0.4u  ng=1    ; logic only

* core
XMN1 NG  NG  VSS VSS sg13_hv_nmos w=4u  l=4u  ng=1     ; unit, long for low channel-length modulation
XMN2 PG  NG  NS  VSS sg13_hv_nmos w=32u l=4u  ng=8     ; K = 8 units against XMN1
XRS  NS  VSS VSS rppd w=1u l=97u b=0                  ; 25k, sets 10 uA with K = 8 (strong inversion, I goes as 1/R^2)
XMP1 NG  PG  VDD VDD sg13_hv_pmos w=8u  l=4u  ng=2     ; 1:1 mirror, long for supply rejection
XMP2 PG  PG  VDD VDD sg13_hv_pmos w=8u  l=4u  ng=2     ; matches XMP1

* start-up
XMS1 ST  PG  VDD VDD sg13_hv_pmos w=8u  l=4u  ng=2     ; copies the core current to lift ST once it runs
XMS2 ST  EN  SP  VSS sg13_hv_nmos w=1u  l=0.45u ng=1   ; enables the pull-down
XRSP SP  VSS VSS rhigh w=0.5u l=700u b=0               ; 1.9M pull-down, 1.5 uA against the 10 uA copy
XMS3 NG  ST  VDD VDD sg13_hv_pmos w=1u  l=1u  ng=1     ; kicks NG while ST is low
XMS4 ST  EN  VDD VDD sg13_hv_pmos w=1u  l=0.4u ng=1    ; holds ST high when disabled

* disable
XMD1 NG  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u ng=1   ; grounds the nmos gates
XMD2 PG  EN  VDD VDD sg13_hv_pmos w=1u  l=0.4u ng=1    ; lifts the pmos gates

* outputs
XO0 IB0 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; matches XMN1, 10 uA
XO1 IB1 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO2 IB2 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO3 IB3 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO4 IB4 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO5 IB5 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO6 IB6 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO7 IB7 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO8 IB8 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
XO9 IB9 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; same
.ends bias
