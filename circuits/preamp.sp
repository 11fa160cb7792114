* Preamplifier with output offset storage

.subckt preamp VDD VSS IB VOCM INP INN OUTP OUTN AZ AZB

* bias mirror
xib IB IB VDD VDD sg13_hv_pmos w=2u l=1u ng=1             $ 10 uA reference diode
xmir nbias IB VDD VDD sg13_hv_pmos w=2u l=1u ng=1         $ copies 10 uA into the nmos diode
xnd nbias nbias VSS VSS sg13_hv_nmos w=2u l=1u ng=1       $ nmos reference diode
xt1 tail1 nbias VSS VSS sg13_hv_nmos w=16u l=1u ng=8      $ eight times the diode: 80 uA, most of it where the noise is
xt2 tail2 nbias VSS VSS sg13_hv_nmos w=4u l=1u ng=2       $ twice the diode: 20 uA

* first stage
xinp an1 INP tail1 VSS sg13_hv_nmos w=80u l=0.45u ng=16   $ wide for gm at 40 uA; sets the noise and most of the input capacitance
xinn ap1 INN tail1 VSS sg13_hv_nmos w=80u l=0.45u ng=16   $ same as its partner
xr1p ap1 VDD VSS rppd w=0.5u l=55u b=0                    $ 29 kOhm: 1.15 V drop keeps the second pair in saturation
xr1n an1 VDD VSS rppd w=0.5u l=55u b=0                    $ same as its partner

* second stage
xi2p an ap1 tail2 VSS sg13_hv_nmos w=2u l=1u ng=1         $ high overdrive: stays linear over the stored offset
xi2n ap an1 tail2 VSS sg13_hv_nmos w=2u l=1u ng=1         $ same as its partner
xr2p ap VDD VSS rppd w=0.5u l=96u b=0                     $ 50 kOhm: 0.5 V drop, room for the stored offset
xr2n an VDD VSS rppd w=0.5u l=96u b=0                     $ same as its partner
xcbw ap an cap_cmim w=18.2u l=18.2u                       $ 0.5 pF across the output: sets the noise bandwidth, settles within 125 ns

* offset storage
xcsp ap OUTP cap_cmim w=11.4u l=11.4u                     $ 0.2 pF: five times the latch input
xcsn an OUTN cap_cmim w=11.4u l=11.4u                     $ same as its partner

* output reset to VOCM while AZ is high
xsonp OUTP AZ VOCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ small for little charge injection
xsopp OUTP AZB VOCM VDD sg13_hv_pmos w=0.5u l=0.4u ng=1   $ small for little charge injection
xsonn OUTN AZ VOCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ same as its partner
xsopn OUTN AZB VOCM VDD sg13_hv_pmos w=0.5u l=0.4u ng=1   $ same as its partner

* inputs to VOCM while AZ is high
xsinp INP AZ VOCM VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ injects into the 6 pF share node only
xsipp INP AZB VOCM VDD sg13_hv_pmos w=1u l=0.4u ng=1      $ pmos carries most of it at 1.5 V
xsinn INN AZ VOCM VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ same as its partner
xsipn INN AZB VOCM VDD sg13_hv_pmos w=1u l=0.4u ng=1      $ same as its partner

.ends preamp
