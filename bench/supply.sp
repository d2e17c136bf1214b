meerkat_opamp supply current, both modes and power-down, three common modes

.param low=0.3 mid={vdd/2} high={vdd-0.3}
.param cm=mid

* supply, with the load returned to the common mode
vsup vdd 0 {vdd}
vidd vdd vdd_pin 0
vref reference 0 {cm}
rload out reference 10k
cload out reference 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias_feed nref vdd vdd sg13_hv_pmos w=8u l=2u
vibias ibias_feed ibias 0

* fast, slow, then power-down
vin in 0 {cm}
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd} 19u {vdd} 19.01u 0)
vmode mode_drive 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd_pin 0 meerkat_opamp

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save vidd#branch vibias#branch
let index = 0
let fast = vector(3)
let slow = vector(3)
let off = vector(3)
foreach place low mid high
  alterparam cm = $place
  reset
  * With a 20 ns largest step the extracted core stopped on "timestep too small" as it woke at
  * ss_cold with the input at VDD - 0.3 V, though its waveforms there are smooth.
  tran 10n 34u 0 10n
  let supply = i(vidd) + i(vibias)
  meas tran supply_fast avg supply from=4u to=5u
  meas tran supply_slow avg supply from=17u to=19u
  meas tran supply_off avg supply from=29u to=34u
  let const.fast[index] = supply_fast
  let const.slow[index] = supply_slow
  let const.off[index] = supply_off
  let const.index = index + 1
end

* largest over the common modes
let iq_fast_ua = 1e6*vecmax(fast)
let iq_slow_ua = 1e6*vecmax(slow)
let ipd_na = 1e9*vecmax(off)
print iq_fast_ua iq_slow_ua ipd_na
.endc

.end
