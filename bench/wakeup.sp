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

* Step marker: a breakpoint every 5 ns from just before EN until 3 us after it, so the step
* there is at most 5 ns while the rest of the record may take up to 100 ns. It drives nothing.
vstep step 0 pulse(0 1 1.99u 5n 5n 5n 15n 203)

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save out in en vdd vsup#branch xdut.vbpt xdut.vsw xdut.vbps xdut.vbns xdut.vbpa xdut.vcp xdut.vcn xdut.vabp xdut.vabn
* VABN drifts for about 18 us at ss_cold, so the record runs 40 us past EN, with steps of up
* to 100 ns once the marker ends.
tran 1n 42u 0 100n

* time from EN at half supply
let en_half = v(en) - v(vdd)/2
meas tran enable when en_half=0 rise=1
let since_us = (time - enable)*1e6
let since_ns = 1e3*since_us
let last = length(time) - 1

* The marker must hold the step to 5 ns from EN to 3 us after it.
let step_ns = 1e9*(time[1,last] - time[0,last - 1])
let marked = (time[1,last] gt enable)*(time[0,last - 1] lt enable + 3u)
let largest_step_ns = vecmax(step_ns*marked)
print largest_step_ns
if largest_step_ns gt 5.001
  echo error: the step exceeds 5 ns over the wake-up
  quit 1
end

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

* Spread of every bias net over the last 10 us, which shows whether the record outlasts its drift
let tail = time ge time[last] - 10u
let tail_mv = 0
set tail_node = none
foreach node vbpt vsw vbps vbns vbpa vcp vcn vabp vabn
  let spread = 1e3*(vecmax(tail*v(xdut.$node)) + vecmax(-tail*v(xdut.$node) - (1 - tail)*1e3))
  if spread gt tail_mv
    let tail_mv = spread
    set tail_node = $node
  end
end
print tail_mv
echo tail_mv is from $tail_node

* Largest move of the class-AB and cascode gates from 1.5 us after EN to the end, against
* their final values, and the node that gives it
let late = since_us ge 1.5
let drift_mv = 0
set drift_node = none
foreach node vabp vabn vcp vcn
  let drift_{$node}_mv = 1e3*vecmax(late*abs(v(xdut.$node) - v(xdut.$node)[last]))
  let this = drift_{$node}_mv
  if this gt drift_mv
    let drift_mv = this
    set drift_node = $node
  end
end
print drift_vabp_mv drift_vabn_mv drift_vcp_mv drift_vcn_mv
print drift_mv
echo drift_mv is from $drift_node
.endc

.end
