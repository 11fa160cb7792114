bias start-up from a supply ramp

* supply ramp through the supply's own impedance
VSUP vsup 0 PWL(0 0 1u 0 11u {vdd} 60u {vdd})
RSUP vsup vdd 10
CDEC vdd 0 100p
REN vsup en 1k

XB vdd 0 en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 bias

* consumer diodes
VM0 vdd m0 0
XL0 ib0 ib0 m0 m0 sg13_hv_pmos w=4u l=0.5u ng=1
XL1 ib1 ib1 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL2 ib2 ib2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL3 ib3 ib3 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL4 ib4 ib4 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL5 ib5 ib5 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL6 ib6 ib6 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL7 ib7 ib7 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL8 ib8 ib8 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XL9 ib9 ib9 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

.save i(vm0) i(vsup)
.control
tran 20n 60u uic
let ib = i(vm0)
meas tran ifinal avg i(vm0) from=55u to=60u
meas tran isup avg i(vsup) from=55u to=60u

* Take the last time IB0 was below 95% of its final value, from the whole waveform, so that no
* missed crossing can leave a stale number. A final current under 5 uA means no start-up at all.
let below = ib lt 0.95*ifinal
let tlast = vecmax(time*below)
let startup = (tlast - 1u)*1e6
if ifinal < 5u
  let startup = 1e6
end
echo "startup_us = $&startup"
let ifinal_ua = ifinal*1e6
echo "ib0_ua = $&ifinal_ua"
let isup_ua = -isup*1e6
echo "supply_ua = $&isup_ua"
.endc
.end
