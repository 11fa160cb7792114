* txmux: tap selector

.subckt txmux VDD VSS L0 L1 L2 L3 L4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 OUT

XN0 L0 S0  OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; Ron below 1k at 0.5 V, small for low charge injection
XP0 L0 SB0 OUT VDD sg13_hv_pmos w=4u l=0.4u  ng=1  ; 2x nmos width for mobility
XN1 L1 S1  OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; same gate for every tap
XP1 L1 SB1 OUT VDD sg13_hv_pmos w=4u l=0.4u  ng=1  ; same
XN2 L2 S2  OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; same
XP2 L2 SB2 OUT VDD sg13_hv_pmos w=4u l=0.4u  ng=1  ; same
XN3 L3 S3  OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; same
XP3 L3 SB3 OUT VDD sg13_hv_pmos w=4u l=0.4u  ng=1  ; same
XN4 L4 S4  OUT VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; same
XP4 L4 SB4 OUT VDD sg13_hv_pmos w=4u l=0.4u  ng=1  ; same
.ends txmux
