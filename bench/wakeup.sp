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

.options reltol=1e-4 method=gear

.control
set num_threads=1
save out en vdd xdut.vbpt xdut.vsw xdut.vbps xdut.vbns xdut.vbpa xdut.vcp xdut.vcn xdut.vabp xdut.vabn
tran 1n 12u 0 5n

* time from EN at half supply
let en_half = v(en) - v(vdd)/2
meas tran enable when en_half=0 rise=1
let since_us = (time - enable)*1e6
let since_ns = 1e3*since_us
let last = length(time) - 1

* output within 1 mV of its final value
let error = abs(v(out) - v(out)[last])
meas tran wake_fast_us find since_us when error=1m cross=last from=$&enable

* bias nets within 5 mV of their final values
* A net that never leaves its band after EN has no crossing, and its measure fails.
foreach node vbpt vsw vbps vbns vbpa vcp vcn vabp vabn
  let error = abs(v(xdut.$node) - v(xdut.$node)[last])
  meas tran settle_{$node}_ns find since_ns when error=5m cross=last from=$&enable
end
.endc

.end
