* OTA loop gain in the integrating phase, differential and common-mode

.subckt intload VSS VMID VGP VGN OUTP OUTN
XCIP0 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP1 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP2 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP3 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP4 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP5 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP6 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP7 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP8 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIP9 VGP OUTP cap_cmim w=11.5u l=11.5u
XCIN0 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN1 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN2 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN3 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN4 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN5 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN6 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN7 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN8 VGN OUTN cap_cmim w=11.5u l=11.5u
XCIN9 VGN OUTN cap_cmim w=11.5u l=11.5u

* Cu through the XFER and TOP switches
XCUP VMID CUP cap_cmim w=11.5u l=11.5u
XCUN VMID CUN cap_cmim w=11.5u l=11.5u
RXP CUP VGP 3k
RXN CUN VGN 3k

* share capacitors through TRACK
XSHP SHP VSS cap_cmim w=25.77u l=25.77u
XSHN SHN VSS cap_cmim w=25.77u l=25.77u
RTP OUTP SHP 2k
RTN OUTN SHN 2k

* wiring estimate
CWGP VGP VSS 30f
CWGN VGN VSS 30f
CWOP OUTP VSS 30f
CWON OUTN VSS 30f

* DC only: virtual grounds at VMID
LVGP VGP VMID 1e12
LVGN VGN VMID 1e12
.ends intload

* KLU: at ss, -40 C, 3.0 V the sparse solver's operating point fails on this deck
.option klu

Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid vmid 0 1.0
Vocm vocm 0 1.5

* CMFB clocks held in one phase
* The SC CMFB is taken by its continuous equivalent: the switches stay in one phase, so in PH1 only Cc
* couples the outputs to CMN, and in PH2 Cs sits beside it. The differential loop runs in both phases;
* the common-mode loop stays in PH1, where its break below is complete.
Vph1  ph1  0 {vdd}
Vph1b ph1b 0 0
Vph2  ph2  0 0
Vph2b ph2b 0 {vdd}
Vcp1  cph1  0 {vdd}
Vcp1b cph1b 0 0
Vcp2  cph2  0 0
Vcp2b cph2b 0 {vdd}

* differential loop, broken at the outputs
Ibd ibd vss 10u
Xd vdd vss ibd dgn dgp dop don vocm ph1 ph1b ph2 ph2b ota
Vzp dxp dop dc 0 ac 0
Vzn dxn don dc 0 ac 0
Izp 0 dxp dc 0 ac 0
Izn 0 dxn dc 0 ac 0
Xdl vss vmid dgp dgn dxp dxn intload
Edcm dsrv 0 vol = {1.2 + 0.6*tanh(20*((v(dxp)+v(dxn))/2 - v(vocm)))}
Ldcm dsrv xd.cmn 1e12

* common-mode loop, broken at CMN
* Cc cannot be split from CMN inside the cell, so a replica of each Cc, driven by copies of its two
* node voltages, measures its current and a CCCS takes that current back out. A second replica from
* the output to node cmr then carries the loop through the probe Vzc.
Ibc ibc vss 10u
Xc vdd vss ibc cgn cgp cop con vocm cph1 cph1b cph2 cph2b ota
Xcl vss vmid cgp cgn cop con intload
Ecp1 rap 0 cop 0 1
Ecp2 rbp 0 xc.cmn 0 1
Vamp rap rapx 0
XRCP rapx rbp cap_cmim w=8.1u l=8.1u
Fcp xc.cmn cop Vamp 1
Ecn1 ran 0 con 0 1
Ecn2 rbn 0 xc.cmn 0 1
Vamn ran ranx 0
XRCN ranx rbn cap_cmim w=8.1u l=8.1u
Fcn xc.cmn con Vamn 1
XPCP cop cmr cap_cmim w=8.1u l=8.1u
XPCN con cmr cap_cmim w=8.1u l=8.1u
Vzc xc.cmn cmr dc 0 ac 0
Izc 0 xc.cmn dc 0 ac 0
Eccm csrv 0 vol = {1.2 + 0.6*tanh(20*((v(cop)+v(con))/2 - v(vocm)))}
Lccm csrv xc.cmn 1e12

* open-loop gain across the output swing, inputs servoed to a target output
Ibg ibg vss 10u
Xg vdd vss ibg gip gin gop gon vocm ph1 ph1b ph2 ph2b ota
Vtgt tgt 0 0
Egp gip 0 vol = {1.0 + 0.5*(v(tgt) - v(gop) + v(gon))}
Egn gin 0 vol = {1.0 - 0.5*(v(tgt) - v(gop) + v(gon))}
Egcm gsrv 0 vol = {1.2 + 0.6*tanh(20*((v(gop)+v(gon))/2 - v(vocm)))}
Lgcm gsrv xg.cmn 1e12

.control
set num_threads=1
op
let idd = -i(vdd)/3*1000
echo "supply_ma = $&idd"
dc vtgt -1.2 1.2 0.02
let gain = deriv(v(gop)-v(gon))/deriv(v(gip)-v(gin))
let gaindb = db(gain)
meas dc gmin min gaindb
meas dc gmid find gaindb at=0
echo "ota_gain_db = $&gmid"
echo "ota_gain_swing_min_db = $&gmin"
setplot op1
let vsup = v(vdd)
set vsup = $&vsup

foreach phase 1 2
  if $phase = 2
    alter vph1 dc = 0
    alter vph1b dc = $vsup
    alter vph2 dc = $vsup
    alter vph2b dc = 0
  end

  * voltage injection
  alter @vzp[acmag] = 1
  alter @vzn[acmag] = 1
  alter @vzn[acphase] = 180
  alter @vzc[acmag] = 1
  alter @izp[acmag] = 0
  alter @izn[acmag] = 0
  alter @izc[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tvd = -(v(dop)-v(don))/(v(dxp)-v(dxn))
  let tvc = -v(cmr)/v(xc.cmn)

  * current injection
  alter @vzp[acmag] = 0
  alter @vzn[acmag] = 0
  alter @vzc[acmag] = 0
  alter @izp[acmag] = 1
  alter @izn[acmag] = 1
  alter @izn[acphase] = 180
  alter @izc[acmag] = 1
  ac dec 40 10 1g
  let iyd = -(i(vzp)-i(vzn))
  let tid = -iyd/(2+iyd)
  let tvd = {$vplot}.tvd
  let td = (tvd*tid - 1)/(tvd + tid + 2)
  let tdb = db(td)
  let tph = 180/pi*cph(td)
  meas ac gd find tdb at=100
  meas ac fud when tdb=0 fall=last
  meas ac phd find tph at=fud
  let pm = 180 + phd
  echo "phase $phase: dm loop gain $&gd dB, unity $&fud Hz, margin $&pm deg"
  set pm$phase = $&pm
  set gd$phase = $&gd
  set fu$phase = $&fud

  if $phase = 1
    let iyc = -i(vzc)
    let tic = -iyc/(1+iyc)
    let tvc = {$vplot}.tvc
    let tc = (tvc*tic - 1)/(tvc + tic + 2)
    let tcdb = db(tc)
    let tcph = 180/pi*cph(tc)
    meas ac gc find tcdb at=100
    meas ac fuc when tcdb=0 fall=last
    meas ac phc find tcph at=fuc
    let pmc = 180 + phc
    meas ac gcmax max tcdb
    set pmc = $&pmc
    set gc = $&gcmax
    set fuc = $&fuc
  end
end

let pmd = $pm1
let gdm = $gd1
let fdm_mhz = $fu1/1e6
if $pm2 < $pm1
  let pmd = $pm2
  let gdm = $gd2
  let fdm_mhz = $fu2/1e6
end
let pmc = $pmc
let gc = $gc
let fuc_mhz = $fuc/1e6
echo "pm_dm_deg = $&pmd"
echo "dm_loop_gain_db = $&gdm"
echo "dm_unity_mhz = $&fdm_mhz"
echo "pm_cm_deg = $&pmc"
echo "cm_loop_gain_peak_db = $&gc"
echo "cm_unity_mhz = $&fuc_mhz"
.endc
.end
