* VDD to VDDD level shifter

.subckt lsdown VDD VDDD VSS IN OUT

* thick-gate input inverter on VDDD
xhn mid IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ gate sees the full VDD swing
xhp mid IN VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=2     $ wide: only VDDD of gate drive at ss, -40 C

* logic inverter
xln OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives one flip-flop input
xlp OUT mid VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the nmos for equal edges

.ends lsdown
