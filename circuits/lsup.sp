* VDDD to VDD level shifter

.subckt lsup VDDD VDD VSS IN OUT

* input inverter
xlvn inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ small, drives one gate
xlvp inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the nmos for a centred trip

* cross-coupled stage
xpdn nb IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4      $ wide: only VDDD of gate drive against the pull-up
xpdp na inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4     $ same as its partner
xpun nb na VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1     $ long and narrow, so a 1.08 V nmos wins at ss, -40 C
xpup na nb VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1     $ same as its partner

* output inverter
xon OUT nb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ small: drives a few phase logic gates
xop OUT nb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1       $ twice the nmos for equal edges

.ends lsup
