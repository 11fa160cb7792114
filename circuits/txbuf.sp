* txbuf: PMOS-input two-stage Miller unity buffer

* The loop benches break the feedback of txbuf_core, so the unity-gain connection lives in the
* txbuf wrapper below and nowhere else.
.subckt txbuf_core VDD VSS IB INP INN OUT

* bias mirror
XMB  IB   IB   VDD  VDD  sg13_hv_pmos w=4u   l=0.5u  ng=1   ; 10 uA diode, unit 4u/0.5u
XMT  TAIL IB   VDD  VDD  sg13_hv_pmos w=40u  l=0.5u  ng=4   ; 10 units, 100 uA tail
XM6  OUT  IB   VDD  VDD  sg13_hv_pmos w=160u l=0.5u  ng=16  ; 40 units, 400 uA, slews 3 pF at 130 V/us

* input pair
XM1  D1   INN  TAIL TAIL sg13_hv_pmos w=24u  l=0.5u  ng=4   ; wide for gm1, sets GBW with CC
XM2  G2   INP  TAIL TAIL sg13_hv_pmos w=24u  l=0.5u  ng=4   ; matches XM1, own well keeps 1.6 V input in range
XM3  D1   D1   VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=1   ; mirror load at XM5's current density
XM4  G2   D1   VSS  VSS  sg13_hv_nmos w=6u   l=0.45u ng=1   ; matches XM3

* second stage
XM5  OUT  G2   VSS  VSS  sg13_hv_nmos w=48u  l=0.45u ng=8   ; 8x XM3 at 8x current, no systematic offset, saturated down to 0.5 V

* compensation
XRZ  G2   CZ   VSS  rppd w=1u l=7u b=0                      ; about 1.9k, well above 1/gm5, zero into the LHP
XCC  CZ   OUT  cap_cmim w=20u l=20u                         ; 0.6 pF, GBW 80 MHz at 3 pF, tt
.ends txbuf_core

.subckt txbuf VDD VSS IB IN OUT
X1 VDD VSS IB IN OUT OUT txbuf_core   ; feedback from the output pin, on the buffer side of any series switch
.ends txbuf
