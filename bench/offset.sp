meerkat_opamp input offset as a follower at mid-supply, both modes

.param fast=1 slow=0 speed=fast

* supply and load; the macro's own supply and reference current are measured
vsup vdd 0 {vdd}
vidd vdd vdd_pin 0
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias_feed nref vdd vdd sg13_hv_pmos w=8u l=2u
vibias ibias_feed ibias 0

* enabled throughout; each mode from its own operating point
vin in 0 {vdd/2}
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd_pin 0 meerkat_opamp

* Offset is a DC figure, so the bench starts enabled and holds the operating point for 2 us,
* which a latched or drifting state would not survive. Waking each sample from power-down with
* a 20 ns step stopped six of the 100 samples with "timestep too small" on the extracted core.
* The shunt and the start at mid-supply let the operating point converge.
.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
save out inp vidd#branch vibias#branch
foreach mode fast slow
  alterparam speed = $mode
  reset
  tran 10n 2u 0 20n

  let offset = 1e3*(v(out) - v(inp))
  meas tran offset_{$mode}_mv avg offset from=1u to=2u

  * quiescent current of this sample, since the class-AB current rests on the replicas' matching
  let supply = 1e6*(i(vidd) + i(vibias))
  meas tran sample_iq_{$mode}_ua avg supply from=1u to=2u
end
.endc

.end
