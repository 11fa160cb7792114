* refladder: reference string and decoupled mid taps

.subckt refladder VDD VSS REFP REFN L0 L1 L2 L3 L4 VMID_S VMID_R VMID_X VOCM

* string, 25 units of 400 ohm
XR01 REFN N01  VSS rppd w=2u l=2.8u b=0  $ unit 400 ohm, 2u wide for matching
XR02 N01  N02  VSS rppd w=2u l=2.8u b=0  $ unit
XR03 N02  L1   VSS rppd w=2u l=2.8u b=0  $ unit
XR04 L1   N04  VSS rppd w=2u l=2.8u b=0  $ unit
XR05 N04  N05  VSS rppd w=2u l=2.8u b=0  $ unit
XR06 N05  N06  VSS rppd w=2u l=2.8u b=0  $ unit
XR07 N06  N07  VSS rppd w=2u l=2.8u b=0  $ unit
XR08 N07  N08  VSS rppd w=2u l=2.8u b=0  $ unit
XR09 N08  N09  VSS rppd w=2u l=2.8u b=0  $ unit
XR10 N09  L2   VSS rppd w=2u l=2.8u b=0  $ unit
XR11 L2   N11  VSS rppd w=2u l=2.8u b=0  $ unit
XR12 N11  N12  VSS rppd w=2u l=2.8u b=0  $ unit
XR13 N12  N13  VSS rppd w=2u l=2.8u b=0  $ unit
XR14 N13  N14  VSS rppd w=2u l=2.8u b=0  $ unit
XR15 N14  N15  VSS rppd w=2u l=2.8u b=0  $ unit
XR16 N15  N16  VSS rppd w=2u l=2.8u b=0  $ unit
XR17 N16  L3   VSS rppd w=2u l=2.8u b=0  $ unit
XR18 L3   N18  VSS rppd w=2u l=2.8u b=0  $ unit
XR19 N18  N19  VSS rppd w=2u l=2.8u b=0  $ unit
XR20 N19  L4   VSS rppd w=2u l=2.8u b=0  $ unit
XR21 L4   N21  VSS rppd w=2u l=2.8u b=0  $ unit
XR22 N21  N22  VSS rppd w=2u l=2.8u b=0  $ unit
XR23 N22  N23  VSS rppd w=2u l=2.8u b=0  $ unit
XR24 N23  N24  VSS rppd w=2u l=2.8u b=0  $ unit
XR25 N24  REFP VSS rppd w=2u l=2.8u b=0  $ unit

* L0 strap
* L0 leaves REFN on its own strap, so the string current never flows in it and L0 stays exactly at REFN.
XRL0 REFN L0   VSS rppd w=4u l=1u b=0    $ 80 ohm, carries only the mux charge

* mid and common-mode taps
* Each of these taps has its own divider from REFN to REFP. Hung off L2 through 100k, the X bias
* current came back onto the TX1 levels as a slow tail (0.03% of a step at 45 ns), and taps that share
* a node would pass their kicks to each other.
XSA  REFN SM1    VSS rhigh w=1u l=147u b=0 $ 200k units, 1.25 uA, for the quiet taps
XSB  SM1  VMID_S VSS rhigh w=1u l=147u b=0 $ 2 of 5 units below the tap, 1.0 V
XSC  VMID_S SM3  VSS rhigh w=1u l=147u b=0 $ unit
XSD  SM3  SM4    VSS rhigh w=1u l=147u b=0 $ unit
XSE  SM4  REFP   VSS rhigh w=1u l=147u b=0 $ unit

* VMID_R takes the charge of every plate reset and transfer, and the virtual grounds' common mode
* reaches it through the bottom plates. With 50k units it rose 13 mV in the first window and X followed
* it through the samplers, so it now has 5k units (design notes, "X followed VMID_R").
XRA  REFN RM1    VSS rppd w=2u l=38.5u b=0  $ 5k units, 50 uA, for the switched-capacitor load
XRB  RM1  VMID_R VSS rppd w=2u l=38.5u b=0  $ 2 of 5 units below the tap, 1.0 V
XRC  VMID_R RM3  VSS rppd w=2u l=38.5u b=0  $ unit
XRD  RM3  RM4    VSS rppd w=2u l=38.5u b=0  $ unit
XRE  RM4  REFP   VSS rppd w=2u l=38.5u b=0  $ unit

XXA  REFN XM1    VSS rhigh w=1u l=14.7u b=0 $ 22k units, 11 uA: carries the samplers' injection from X's 100k
XXB  XM1  VMID_X VSS rhigh w=1u l=14.7u b=0 $ 2 of 5 units below the tap, 1.0 V
XXC  VMID_X XM3  VSS rhigh w=1u l=14.7u b=0 $ unit
XXD  XM3  XM4    VSS rhigh w=1u l=14.7u b=0 $ unit
XXE  XM4  REFP   VSS rhigh w=1u l=14.7u b=0 $ unit

XOA  REFN  OM1    VSS rppd w=2u l=15.4u b=0 $ 2k units, 125 uA: the six OTAs load VOCM through EMPTY before their CMFB has settled
XOB  OM1   OM2    VSS rppd w=2u l=15.4u b=0 $ unit
XOC  OM2   OM3    VSS rppd w=2u l=15.4u b=0 $ unit
XOD  OM3   VOCM   VSS rppd w=2u l=15.4u b=0 $ unit
XOE  VOCM  REFP   VSS rppd w=2u l=15.4u b=0 $ unit, VOCM is 4 of 5 units up, 1.5 V

* decoupling
XCS  VMID_S VSS cap_cmim w=82u  l=82u    $ 10 pF, quiet tap, only reference-side Cu touch it
XCR  VMID_R VSS cap_cmim w=115u l=115u   $ 20 pF, a 0.2 pC Cu reset kick gives 10 mV
XCX  VMID_X VSS cap_cmim w=115u l=115u   $ 20 pF, holds against X swinging through the 100k bias resistor
XCO  VOCM   VSS cap_cmim w=115u l=115u   $ 20 pF, six CMFB and share resets
.ends refladder
