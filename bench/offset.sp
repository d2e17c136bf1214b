meerkat_opamp input offset as a follower at mid-supply, both modes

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

* fast mode first, then slow mode from its own power-up
vin in 0 {vdd/2}
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})
vmode mode_drive 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd_pin 0 meerkat_opamp

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
* One mismatch sample stopped with "timestep too small" on OUT during the wake-up at the
* default 1 pA abstol; 10 pA is far below any current that this bench reads.
.options reltol=1e-4 method=gear rshunt=1e12 abstol=1e-11

.control
set num_threads=1
save out inp vidd#branch vibias#branch
tran 10n 19u 0 20n

let offset = 1e3*(v(out) - v(inp))
meas tran offset_fast_mv avg offset from=4u to=5u
meas tran offset_slow_mv avg offset from=17u to=19u

* quiescent current of this sample, since the class-AB current rests on the replicas' matching
let supply = 1e6*(i(vidd) + i(vibias))
meas tran sample_iq_fast_ua avg supply from=4u to=5u
meas tran sample_iq_slow_ua avg supply from=17u to=19u
.endc

.end
