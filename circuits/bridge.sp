* bridge: reference capacitor, test capacitor, sensor drive switch and X bias

.subckt bridge VDD VSS TX1 TX2 X TXS TEST TESTB VMID_X

* Cf, twenty units, top plates on X
xcf0 X TX2 cap_cmim w=8.1u l=8.1u                  $ 100 fF unit, shared with Ctest
xcf1 X TX2 cap_cmim w=8.1u l=8.1u
xcf2 X TX2 cap_cmim w=8.1u l=8.1u
xcf3 X TX2 cap_cmim w=8.1u l=8.1u
xcf4 X TX2 cap_cmim w=8.1u l=8.1u
xcf5 X TX2 cap_cmim w=8.1u l=8.1u
xcf6 X TX2 cap_cmim w=8.1u l=8.1u
xcf7 X TX2 cap_cmim w=8.1u l=8.1u
xcf8 X TX2 cap_cmim w=8.1u l=8.1u
xcf9 X TX2 cap_cmim w=8.1u l=8.1u
xcf10 X TX2 cap_cmim w=8.1u l=8.1u
xcf11 X TX2 cap_cmim w=8.1u l=8.1u
xcf12 X TX2 cap_cmim w=8.1u l=8.1u
xcf13 X TX2 cap_cmim w=8.1u l=8.1u
xcf14 X TX2 cap_cmim w=8.1u l=8.1u
xcf15 X TX2 cap_cmim w=8.1u l=8.1u
xcf16 X TX2 cap_cmim w=8.1u l=8.1u
xcf17 X TX2 cap_cmim w=8.1u l=8.1u
xcf18 X TX2 cap_cmim w=8.1u l=8.1u
xcf19 X TX2 cap_cmim w=8.1u l=8.1u

* Ctest, fifteen of the same units
xct0 CT TX1 cap_cmim w=8.1u l=8.1u                 $ 0.75 of Cf
xct1 CT TX1 cap_cmim w=8.1u l=8.1u
xct2 CT TX1 cap_cmim w=8.1u l=8.1u
xct3 CT TX1 cap_cmim w=8.1u l=8.1u
xct4 CT TX1 cap_cmim w=8.1u l=8.1u
xct5 CT TX1 cap_cmim w=8.1u l=8.1u
xct6 CT TX1 cap_cmim w=8.1u l=8.1u
xct7 CT TX1 cap_cmim w=8.1u l=8.1u
xct8 CT TX1 cap_cmim w=8.1u l=8.1u
xct9 CT TX1 cap_cmim w=8.1u l=8.1u
xct10 CT TX1 cap_cmim w=8.1u l=8.1u
xct11 CT TX1 cap_cmim w=8.1u l=8.1u
xct12 CT TX1 cap_cmim w=8.1u l=8.1u
xct13 CT TX1 cap_cmim w=8.1u l=8.1u
xct14 CT TX1 cap_cmim w=8.1u l=8.1u

* T-switch, closed only in TEST
* The shunt holds the middle node in normal mode, so Ctest couples no TX1 charge into X.
xsan CT TEST M VSS sg13_hv_nmos w=8u l=0.45u              $ two in series stay under 1 ns with 1.5 pF at ss, 125 C
xsap CT TESTB M VDD sg13_hv_pmos w=16u l=0.4u
xsbn M TEST X VSS sg13_hv_nmos w=8u l=0.45u               $ as the first
xsbp M TESTB X VDD sg13_hv_pmos w=16u l=0.4u
xshn M TESTB VMID_X VSS sg13_hv_nmos w=2u l=0.45u         $ shunt carries only leakage
xshp M TEST VMID_X VDD sg13_hv_pmos w=4u l=0.4u
* In normal mode CT is tied to TX1, so Ctest holds no charge and pumps nothing into VMID_X; held to
* VMID_X instead, its 1.5 pF moved that tap by 0.4 LSB.
xctn CT TESTB TX1 VSS sg13_hv_nmos w=1u l=0.45u           $ carries only Ctest's parasitic charge
xctp CT TEST TX1 VDD sg13_hv_pmos w=2u l=0.4u

* sensor drive, open in TEST; TX1 keeps its feedback on the buffer side
xtxn TX1 TESTB TXS VSS sg13_hv_nmos w=20u l=0.45u ng=2     $ under 300 Ohm from 0.5 to 1.5 V at ss, 125 C
xtxp TX1 TEST TXS VDD sg13_hv_pmos w=40u l=0.4u ng=4

* X bias, about 100 kOhm
* X settles to the level where this resistor carries the samplers' net switch charge. With 1.2 MOhm
* it took 4 us to get there from the operating point, which ramped X through the first windows.
xrx X VMID_X VSS rhigh w=0.5u l=30.8u                      $ tau about 1.2 us with the samplers at Cp = 10 pF

* wiring estimates
cwx X VSS 0.3p                                              $ wire estimate, X to the six paths
cwt CT VSS 20f                                              $ wire estimate

.ends bridge
