* VDDD to VDD level shifters, both polarities in from the logic

* Unbuffered shifter: OUT follows IN and OUTB is its complement, both straight from the
* cross-coupled stage. Each output falls in a fraction of a nanosecond but rises only as fast as the
* weak pull-up charges its load, so it drives only gates whose rising edge has no timing rule.
.subckt lsup_bare VDD VSS IN INB OUT OUTB
xpdn OUTB IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4    $ wide: only VDDD of gate drive against the pull-up
xpdp OUT INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4    $ same as its partner
xpun OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1  $ long and narrow, so a 1.08 V nmos wins at ss, -40 C
xpup OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1  $ same as its partner
.ends lsup_bare

.subckt lsup VDD VSS IN INB OUT
xcore VDD VSS IN INB na nb lsup_bare

* output inverter
xon OUT nb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ small: drives a few phase logic gates
xop OUT nb VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1       $ twice the nmos for equal edges

.ends lsup
