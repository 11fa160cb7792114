* dacbuf: DAC buffer, PMOS-input two-stage Miller unity buffer

* The loop bench breaks the feedback of dacbuf_core, so the unity-gain connection lives in the
* dacbuf wrapper below and nowhere else.
.subckt dacbuf_core VDD VSS IB INP INN OUT

* bias mirror
XMB  IB   IB   VDD  VDD  sg13_hv_pmos w=8u   l=1u  ng=1   ; 10 uA diode, unit 8u/1u
XMT  TAIL IB   VDD  VDD  sg13_hv_pmos w=32u  l=1u  ng=4   ; 4 units, 40 uA tail
XM6  OUT  IB   VDD  VDD  sg13_hv_pmos w=160u l=1u  ng=16  ; 20 units, 200 uA, covers the ladder's 50 uA at 1.6 V

* input pair and mirror
* The pair and the mirror are one instance per side so that each side draws its own mismatch.
XM1  D1   INN  TAIL TAIL sg13_hv_pmos w=80u  l=2u  ng=8   ; 160 um2 a side for offset
XM2  G2   INP  TAIL TAIL sg13_hv_pmos w=80u  l=2u  ng=8   ; matches XM1, own well keeps 1.6 V input in range
XM3  D1   D1   VSS  VSS  sg13_hv_nmos w=20u  l=6u  ng=2   ; long L, the mirror's input-referred offset falls as 1/L
XM4  G2   D1   VSS  VSS  sg13_hv_nmos w=20u  l=6u  ng=2   ; matches XM3

* second stage
XM5  OUT  G2   VSS  VSS  sg13_hv_nmos w=40u  l=1u  ng=8   ; wide enough that G2 sits near D1, so XM2 stays saturated at 0.5 V, ss_hot

* compensation
* The mirror's gate area leaves a low pole at D1. RZ puts its zero near the crossover to win that
* phase back; half this RZ leaves about 66 deg at tt.
XRZ  G2   CZ   VSS  rppd w=1u l=20u b=0                   ; about 5.2k
XCC  CZ   OUT  cap_cmim w=45u l=45u                       ; 3.0 pF, GBW about 9 MHz at tt
.ends dacbuf_core

.subckt dacbuf VDD VSS IB IN OUT
X1 VDD VSS IB IN OUT OUT dacbuf_core
.ends dacbuf
