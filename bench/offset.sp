meerkat_opamp input offset as a follower at mid-supply, both modes

.param fast=1 slow=0 speed=fast ramp=2u

* Offset is a DC figure, so each mode starts from a supply ramp with EN high, from every node at
* ground (uic), and is read 10 us later. On the extracted core with mismatch, waking from
* power-down stopped six of the 100 samples with "timestep too small", and operating points at
* full supply, enabled or in power-down, fell back to ngspice's transient one for up to 15.
* With a 20 ns largest step, two samples still stopped at the end of the ramp after a small
* change to the layout; 10 ns carries them through.

* supply and load; the macro's own supply and reference current are measured
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vidd vdd vdd_pin 0
vmid half 0 pwl(0 0 {ramp} {vdd/2})
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 pwl(0 0 {ramp} 5u)
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias_feed nref vdd vdd sg13_hv_pmos w=8u l=2u
vibias ibias_feed ibias 0

* enabled from the start of the supply ramp
vin in 0 pwl(0 0 {ramp} {vdd/2})
ven en_drive 0 pwl(0 0 {ramp} {vdd})
vmode mode_drive 0 pwl(0 0 {ramp} {speed*vdd})
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd_pin 0 meerkat_opamp

.options reltol=1e-4 method=gear

.control
set num_threads=1
save out inp vidd#branch vibias#branch
foreach mode fast slow
  alterparam speed = $mode
  reset
  tran 10n 12u 0 10n uic

  let offset = 1e3*(v(out) - v(inp))
  meas tran offset_{$mode}_mv avg offset from=11u to=12u

  * quiescent current of this sample, since the class-AB current rests on the replicas' matching
  let supply = 1e6*(i(vidd) + i(vibias))
  meas tran sample_iq_{$mode}_ua avg supply from=11u to=12u
end
.endc

.end
