* bridge: reference capacitor, test capacitor, sensor drive switch and X bias

.subckt bridge VDD VSS TX1 TX2 X TXS TEST TESTB VMID_X FULL FULLB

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

* Ctest, fifteen of the same units in a group of 5 and a group of 10
* TEST joins the small group alone (null at 204.8) when the low setting is selected, and both groups
* (614.4) otherwise.
xct0 CTS TX1 cap_cmim w=8.1u l=8.1u                $ 0.25 of Cf
xct1 CTS TX1 cap_cmim w=8.1u l=8.1u
xct2 CTS TX1 cap_cmim w=8.1u l=8.1u
xct3 CTS TX1 cap_cmim w=8.1u l=8.1u
xct4 CTS TX1 cap_cmim w=8.1u l=8.1u
xct5 CTL TX1 cap_cmim w=8.1u l=8.1u                $ 0.5 of Cf
xct6 CTL TX1 cap_cmim w=8.1u l=8.1u
xct7 CTL TX1 cap_cmim w=8.1u l=8.1u
xct8 CTL TX1 cap_cmim w=8.1u l=8.1u
xct9 CTL TX1 cap_cmim w=8.1u l=8.1u
xct10 CTL TX1 cap_cmim w=8.1u l=8.1u
xct11 CTL TX1 cap_cmim w=8.1u l=8.1u
xct12 CTL TX1 cap_cmim w=8.1u l=8.1u
xct13 CTL TX1 cap_cmim w=8.1u l=8.1u
xct14 CTL TX1 cap_cmim w=8.1u l=8.1u

* T-switches, small group closed in TEST, large group in TEST without the low setting
* Each shunt holds its middle node while open, so no TX1 charge reaches X through an open group.
xssan CTS TEST MS VSS sg13_hv_nmos w=3u l=0.45u           $ two in series: Ron C under 1.1 ns with 0.5 pF at ss, -40 C
xssap CTS TESTB MS VDD sg13_hv_pmos w=6u l=0.4u
xssbn MS TEST X VSS sg13_hv_nmos w=3u l=0.45u             $ as the first
xssbp MS TESTB X VDD sg13_hv_pmos w=6u l=0.4u
xsshn MS TESTB VMID_X VSS sg13_hv_nmos w=2u l=0.45u       $ shunt carries only leakage
xsshp MS TEST VMID_X VDD sg13_hv_pmos w=4u l=0.4u
xslan CTL FULL ML VSS sg13_hv_nmos w=6u l=0.45u           $ twice the small group's: under 1.4 ns with 1.0 pF
xslap CTL FULLB ML VDD sg13_hv_pmos w=12u l=0.4u
xslbn ML FULL X VSS sg13_hv_nmos w=6u l=0.45u             $ as the first
xslbp ML FULLB X VDD sg13_hv_pmos w=12u l=0.4u
xslhn ML FULLB VMID_X VSS sg13_hv_nmos w=2u l=0.45u       $ shunt carries only leakage
xslhp ML FULL VMID_X VDD sg13_hv_pmos w=4u l=0.4u

* An open group's plate is tied to TX1, so it holds no charge and pumps nothing into VMID_X; held to
* VMID_X instead, the 1.5 pF moved that tap by 0.4 LSB.
xctsn CTS TESTB TX1 VSS sg13_hv_nmos w=1u l=0.45u          $ carries only the group's parasitic charge
xctsp CTS TEST TX1 VDD sg13_hv_pmos w=2u l=0.4u
xctln CTL FULLB TX1 VSS sg13_hv_nmos w=1u l=0.45u          $ as the small group's
xctlp CTL FULL TX1 VDD sg13_hv_pmos w=2u l=0.4u

* sensor drive, open in TEST; TX1 keeps its feedback on the buffer side
xtxn TX1 TESTB TXS VSS sg13_hv_nmos w=20u l=0.45u ng=2     $ under 300 Ohm from 0.5 to 1.5 V at ss, 125 C
xtxp TX1 TEST TXS VDD sg13_hv_pmos w=40u l=0.4u ng=4

* X bias, about 100 kOhm
* X settles to the level where this resistor carries the samplers' net switch charge. With 1.2 MOhm
* it took 4 us to get there from the operating point, which ramped X through the first windows.
xrx X VMID_X VSS rhigh w=0.5u l=30.8u                      $ tau about 1.2 us with the samplers at Cp = 10 pF

* wiring estimates; X's line to the six paths is estimated in the frontend
cwts CTS VSS 20f                                            $ wire estimate, small group
cwtl CTL VSS 20f                                            $ wire estimate, large group

.ends bridge
