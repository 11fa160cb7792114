* StrongARM latch with SR output latch

.subckt latch VDD VSS INP INN CLK Q QB

* input pair and tail
xtail tail CLK VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2     $ strong enough to decide within a few ns
xinp dn INP tail VSS sg13_hv_nmos w=16u l=0.5u ng=4       $ 16 x 0.5 um: 3.5 mV of offset sigma from the pair
xinn dp INN tail VSS sg13_hv_nmos w=16u l=0.5u ng=4       $ same as its partner

* regenerative pair
xnn on op dn VSS sg13_hv_nmos w=4u l=0.5u ng=1            $ its mismatch reaches the input nearly whole
xnp op on dp VSS sg13_hv_nmos w=4u l=0.5u ng=1            $ same as its partner
xpn on op VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1           $ sized for matching, then speed
xpp op on VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1           $ same as its partner

* precharge while CLK is low
xrdn dn CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ resets the pair's drains, so no memory between decisions
xrdp dp CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ same as its partner
xron on CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ resets the output
xrop op CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ same as its partner

* output buffers
* They give ON and OP the same load whatever the SR latch holds; a NAND input straight on them
* changed its load with the stored bit and left a few mV of offset that followed the last decision.
xbsn set on VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1      $ light load on the regenerative nodes
xbsp set on VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ twice the nmos
xbrn rst op VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1      $ same as the set side
xbrp rst op VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ same as the set side

* SR latch
xq1n Q rst VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         $ minimum for a light load
xq2n Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1          $ minimum for a light load
xq1p qm rst VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1         $ two in series: twice the width
xq2p Q QB qm VDD sg13_hv_pmos w=2u l=0.4u ng=1            $ two in series: twice the width
xb1n QB set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ same as the Q side
xb2n QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1          $ same as the Q side
xb1p bm set VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1         $ same as the Q side
xb2p QB Q bm VDD sg13_hv_pmos w=2u l=0.4u ng=1            $ same as the Q side

.ends latch
