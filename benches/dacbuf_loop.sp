dacbuf loop gain with the transmitter ladder as its load

VDD vdd 0 {vdd}

* references, one pair for each case
* An open loop swings volts at low frequency, and through a shared REFN it would move the other
* cases' DACs and ladders, so no two cases share a reference.
VREFP refpd 0 1.75
VREFN refnd 0 0.5
RREFPL refpd refpl 10
RREFNL refnd refnl 10
RREFPH refpd refph 10
RREFNH refnd refnh 10
RREFPC refpd refpc 10
RREFNC refnd refnc 10

* a 10 uA sink stands in for each bias output
IBL ibl 0 10u
IBH ibh 0 10u
IBC ibc 0 10u
IBT ibt 0 10u

* codes 100 and 900, the ends of the walk
VlD0 ld0 0 0
VlB0 lb0 0 {vdd}
VlD1 ld1 0 0
VlB1 lb1 0 {vdd}
VlD2 ld2 0 {vdd}
VlB2 lb2 0 0
VlD3 ld3 0 0
VlB3 lb3 0 {vdd}
VlD4 ld4 0 0
VlB4 lb4 0 {vdd}
VlD5 ld5 0 {vdd}
VlB5 lb5 0 0
VlD6 ld6 0 {vdd}
VlB6 lb6 0 0
VlD7 ld7 0 0
VlB7 lb7 0 {vdd}
VlD8 ld8 0 0
VlB8 lb8 0 {vdd}
VlD9 ld9 0 0
VlB9 lb9 0 {vdd}
VhD0 hd0 0 0
VhB0 hb0 0 {vdd}
VhD1 hd1 0 0
VhB1 hb1 0 {vdd}
VhD2 hd2 0 {vdd}
VhB2 hb2 0 0
VhD3 hd3 0 0
VhB3 hb3 0 {vdd}
VhD4 hd4 0 0
VhB4 hb4 0 {vdd}
VhD5 hd5 0 0
VhB5 hb5 0 {vdd}
VhD6 hd6 0 0
VhB6 hb6 0 {vdd}
VhD7 hd7 0 {vdd}
VhB7 hb7 0 0
VhD8 hd8 0 {vdd}
VhB8 hb8 0 0
VhD9 hd9 0 {vdd}
VhB9 hb9 0 0
XDL vdd 0 refpl refnl ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lb9 lb8 lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0 vdl dac
XDH vdd 0 refph refnh hd9 hd8 hd7 hd6 hd5 hd4 hd3 hd2 hd1 hd0 hb9 hb8 hb7 hb6 hb5 hb4 hb3 hb2 hb1 hb0 vdh dac
XDC vdd 0 refpc refnc hd9 hd8 hd7 hd6 hd5 hd4 hd3 hd2 hd1 hd0 hb9 hb8 hb7 hb6 hb5 hb4 hb3 hb2 hb1 hb0 vdc dac

* Each loop is broken at the inverting input by 1 GH, which passes the DC point and blocks AC,
* and the test signal enters through 1 F.
XBL vdd 0 ibl vdl fbl outl dacbuf_core
LBL outl fbl 1G
CBL fbl injl 1
VAL injl 0 DC 0 AC 1
XLL vdd 0 outl refnl tl0 tl1 tl2 tl3 tl4 tx2ladder
XML vdd 0 tl0 tl1 tl2 tl3 tl4 0 0 0 0 vdd vdd vdd vdd vdd 0 muxl txmux
XTL vdd 0 ibt muxl tx2l txbuf
CTL tx2l 0 3p

XBH vdd 0 ibh vdh fbh outh dacbuf_core
LBH outh fbh 1G
CBH fbh injh 1
VAH injh 0 DC 0 AC 1
XLH vdd 0 outh refnh th0 th1 th2 th3 th4 tx2ladder
XMH vdd 0 th0 th1 th2 th3 th4 0 0 0 0 vdd vdd vdd vdd vdd 0 muxh txmux

* TX2 on the top tap of the heavy case, the real cell closed for its peaking
IBX ibx 0 10u
XTH vdd 0 ibx muxh tx2h txbuf
CTH tx2h 0 3p
XCL vdd 0 ibc vdc2 outc dacbuf
VAC vdc2 vdc DC 0 AC 1
XLC vdd 0 outc refnc tc0 tc1 tc2 tc3 tc4 tx2ladder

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
meas ac a0h find magh at=1k
let closed = db(v(outc))
meas ac peak max closed

* code 100, then 900
let pm = 180 + pcl
let gbw = fcl/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
let pm = 180 + pch
let gbw = fch/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&a0h"
echo "closed_peaking_db = $&peak"
.endc
.end
