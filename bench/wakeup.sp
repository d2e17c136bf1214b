meerkat_opamp wake-up from power-down, fast mode

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* input 10 mV above the level that the load holds in power-down
vin in 0 {vdd/2 + 10m}
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
vmode mode_drive 0 {vdd}
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save out in en vdd vsup#branch xdut.vbpt xdut.vsw xdut.vbps xdut.vbns xdut.vbpa xdut.vcp xdut.vcn xdut.vabp xdut.vabn
tran 1n 12u 0 5n

* time from EN at half supply
let en_half = v(en) - v(vdd)/2
meas tran enable when en_half=0 rise=1
let since_us = (time - enable)*1e6
let since_ns = 1e3*since_us
let last = length(time) - 1

* Output against its input: the last time after EN that |OUT - input| is outside 1 mV.
* An output that never enters the window gives the run length, so a dead or railed
* output fails the row rather than voiding the run.
let error = abs(v(out) - v(in))
let outside = since_us * (error >= 1m) * (since_us >= 0)
let wake_fast_us = vecmax(outside)
print wake_fast_us

* largest output excursion and peak supply current after EN
let after = since_us >= 0
let excursion_mv = 1e3*vecmax(error*after)
let peak_supply_ua = 1e6*vecmax(-i(vsup)*after)
print excursion_mv peak_supply_ua

* bias nets within 5 mV of their final values
* A net that never leaves its band after EN has no crossing, and its measure fails.
foreach node vbpt vsw vbps vbns vbpa vcp vcn vabp vabn
  let error = abs(v(xdut.$node) - v(xdut.$node)[last])
  meas tran settle_{$node}_ns find since_ns when error=5m cross=last from=$&enable
end
.endc

.end
