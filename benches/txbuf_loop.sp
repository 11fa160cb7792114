txbuf loop gain at its lightest and heaviest loads

VDD vdd 0 {vdd}
VREFP refpd 0 1.75
RREFP refpd refp 10
VREFN refnd 0 0.5
RREFN refnd refn 10

* a 10 uA sink stands in for each bias output
IBL ibl 0 10u
IBH ibh 0 10u

* input from L2 through the tap mux
XL vdd 0 refp refn l0 l1 l2 l3 l4 vmid_s vmid_r vmid_x vocm refladder
XML vdd 0 l0 l1 l2 l3 l4 0 0 vdd 0 0 vdd vdd 0 vdd vdd inl txmux
XMH vdd 0 l0 l1 l2 l3 l4 0 0 vdd 0 0 vdd vdd 0 vdd vdd inh txmux

* Each loop is broken at the inverting input by 1 GH, which passes the DC point and blocks AC,
* and the test signal enters through 1 F.
XBL vdd 0 ibl inl fbl outl txbuf_core
LBL outl fbl 1G
CBL fbl injl 1
VAL injl 0 DC 0 AC 1
CLL outl 0 0.5p

XBH vdd 0 ibh inh fbh outh txbuf_core
LBH outh fbh 1G
CBH fbh injh 1
VAH injh 0 DC 0 AC 1
* TX1's heaviest normal-mode load: Cs up to 2 pF in series with X, the 1 pF TXS pad, the TXS switch and wiring
CLH outh 0 4.2p

* the closed cell at the heavy load, for its peaking
IBC ibc 0 10u
XMC vdd 0 l0 l1 l2 l3 l4 0 0 vdd 0 0 vdd vdd 0 vdd vdd inc txmux
VAC inc2 inc DC 0 AC 1
XBC vdd 0 ibc inc2 outc txbuf
CLC outc 0 4.2p

.control

ac dec 40 1k 2G

let tl = -v(outl)/v(fbl)
let th = -v(outh)/v(fbh)
let magl = db(tl)
let magh = db(th)
let phl = 180/pi*cph(tl)
let phh = 180/pi*cph(th)
meas ac fcl when magl=0
meas ac fch when magh=0
meas ac pcl find phl when magl=0
meas ac pch find phh when magh=0
meas ac a0l find magl at=1k
let closed = db(v(outc))
meas ac peak max closed

* light load, then heavy
let pm = 180 + pcl
let gbw = fcl/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
let pm = 180 + pch
let gbw = fch/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&a0l"
echo "closed_peaking_db = $&peak"
.endc
.end
