* One switched-capacitor path: sampling pair, integrator, OTA

.subckt path VDD VSS IB X VMID_S VMID_R VOCM OUTP OUTN EXTP EXTN SAMP SAMPB BOT BOTB TOP TOPB
+ XFER EMPTY EMPTYB PH1 PH1B PH2 PH2B

* sampling capacitors, plates TP/TN on the sample side, BP/BN on the integrator side
XCUP TP BP cap_cmim w=11.5u l=11.5u                        $ Cu 200 fF
XCUN TN BN cap_cmim w=11.5u l=11.5u                        $ Cu 200 fF, separate instance for its own mismatch

* SAMP
XSSPN X      SAMP  TP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ X spans 0.4..1.6 V, so a full gate; under 3 ns with 200 fF at ss, 125 C
XSSPP X      SAMPB TP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ carries the top of the X range
XSSNN VMID_S SAMP  TN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ copy of the P side, so the injection cancels
XSSNP VMID_S SAMPB TN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ copy of the P side

* TOP
XSTPN VMID_R TOP  TP VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ top plate starts anywhere in 0.4..1.6 V
XSTPP VMID_R TOPB TP VDD sg13_hv_pmos w=4u l=0.4u  ng=1    $ as SAMP
XSTNN VMID_R TOP  TN VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ copy of the P side
XSTNP VMID_R TOPB TN VDD sg13_hv_pmos w=4u l=0.4u  ng=1    $ copy of the P side

* BOT
XSBPN VMID_R BOT  BP VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ bottom plate swings 0.4..1.6 V when TOP closes
XSBPP VMID_R BOTB BP VDD sg13_hv_pmos w=4u l=0.4u  ng=1    $ as SAMP
XSBNN VMID_R BOT  BN VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ copy of the P side
XSBNP VMID_R BOTB BN VDD sg13_hv_pmos w=4u l=0.4u  ng=1    $ copy of the P side

* XFER, P-side Cu to the input whose capacitor goes to OUTP
* NMOS only: the virtual grounds sit near 1.0 V, so the gate has at least 2 V of drive, and the charge
* the switch leaves as it opens goes to both sides alike. TOP and BOT keep their PMOS halves, whose gate
* edges cancel part of the charge that SAMP would otherwise pass on to X.
XSXPN VGP XFER  BP VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ as BOT
XSXNN VGN XFER  BN VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ copy of the P side

* integrating capacitors, 7 units to the outputs
XCIP0 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP1 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP2 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP3 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP4 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP5 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIP6 VGP OUTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN0 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN1 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN2 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN3 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN4 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN5 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCIN6 VGN OUTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF

* integrating capacitors, 3 units to EXT
XCEP0 VGP EXTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCEP1 VGP EXTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCEP2 VGP EXTP cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCEN0 VGN EXTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCEN1 VGN EXTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF
XCEN2 VGN EXTN cap_cmim w=11.5u l=11.5u                    $ unit 200 fF

* EMPTY
XSEGP VMID_R EMPTY VGP VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ virtual grounds sit near 1.0 V; 500 ns to settle
XSEGN VMID_R EMPTY VGN VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ copy of the P side
* Both outputs go to VOCM rather than to each other, so the output common mode has a DC value at the
* operating point; with the outputs only shorted it rests on a current balance and the solver fails.
XSEPN OUTP EMPTY  VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ outputs up to 2.1 V, so a full gate
XSEPP OUTP EMPTYB VOCM VDD sg13_hv_pmos w=4u l=0.4u  ng=1  $ carries the top of the output range
XSENN OUTN EMPTY  VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ copy of the P side
XSENP OUTN EMPTYB VOCM VDD sg13_hv_pmos w=4u l=0.4u  ng=1  $ copy of the P side
* The OTA's offset current flows through the output switches while EMPTY holds the outputs, and the
* integrator keeps that voltage when EMPTY opens; a wide gate across the outputs makes it small.
XSEDN OUTP EMPTY  OUTN VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ about 130 ohm with XSEDP, against 1/gm of 1.6 kohm
XSEDP OUTP EMPTYB OUTN VDD sg13_hv_pmos w=20u l=0.4u  ng=4 $ carries the top of the output range

XOTA VDD VSS IB VGN VGP OUTP OUTN VOCM PH1 PH1B PH2 PH2B ota

.ends path
