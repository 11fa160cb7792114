* Charge sharing of the six path outputs

.subckt share VDD VSS VOCM IN1P IN1N IN2P IN2N IN3P IN3N IN5P IN5N IN6P IN6N IN7P IN7N
+ TRACK TRACKB SHARE SHAREB EMPTY EMPTYB OUTP OUTN

* share capacitors
XC1P S1P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF, kT/C of 6 pF per side in the noise budget
XC1N S1N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC2P S2P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC2N S2N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC3P S3P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC3N S3N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC5P S5P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC5N S5N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC6P S6P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC6N S6N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC7P S7P VSS cap_cmim w=25.77u l=25.77u   $ 1 pF
XC7N S7N VSS cap_cmim w=25.77u l=25.77u   $ 1 pF

* TRACK
XT1PN IN1P TRACK  S1P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ outputs span 0.9..2.1 V, so a full gate; about 2 kohm
XT1PP IN1P TRACKB S1P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ PMOS half of the gate
XT1NN IN1N TRACK  S1N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as P
XT1NP IN1N TRACKB S1N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as P
XT2PN IN2P TRACK  S2P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT2PP IN2P TRACKB S2P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT2NN IN2N TRACK  S2N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT2NP IN2N TRACKB S2N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT3PN IN3P TRACK  S3P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT3PP IN3P TRACKB S3P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT3NN IN3N TRACK  S3N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT3NP IN3N TRACKB S3N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT5PN IN5P TRACK  S5P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT5PP IN5P TRACKB S5P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT5NN IN5N TRACK  S5N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT5NP IN5N TRACKB S5N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT6PN IN6P TRACK  S6P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT6PP IN6P TRACKB S6P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT6NN IN6N TRACK  S6N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT6NP IN6N TRACKB S6N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT7PN IN7P TRACK  S7P VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT7PP IN7P TRACKB S7P VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XT7NN IN7N TRACK  S7N VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XT7NP IN7N TRACKB S7N VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1

* SHARE
XH1PN S1P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ same gate as TRACK; 6 pF settles in one slot
XH1PP S1P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ PMOS half of the gate
XH1NN S1N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as P
XH1NP S1N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as P
XH2PN S2P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH2PP S2P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH2NN S2N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH2NP S2N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH3PN S3P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH3PP S3P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH3NN S3N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH3NP S3N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH5PN S5P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH5PP S5P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH5NN S5N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH5NP S5N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH6PN S6P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH6PP S6P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH6NN S6N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH6NP S6N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH7PN S7P SHARE  OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH7PP S7P SHAREB OUTP VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1
XH7NN S7N SHARE  OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as path 1
XH7NP S7N SHAREB OUTN VDD sg13_hv_pmos w=4u l=0.4u  ng=1   $ as path 1

* EMPTY, each capacitor back to VOCM
XE1P S1P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ ends at VOCM 1.5 V with 1.5 V of gate drive; P0 gives 500 ns
XE1N S1N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as P
XE2P S2P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE2N S2N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE3P S3P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE3N S3N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE5P S5P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE5N S5N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE6P S6P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE6N S6N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE7P S7P EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1
XE7N S7N EMPTY VOCM VSS sg13_hv_nmos w=2u l=0.45u ng=1     $ as path 1

.ends share
