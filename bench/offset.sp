meerkat_opamp input offset as a follower at mid-supply, both modes

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* fast mode first, then slow mode from its own power-up
vin in 0 {vdd/2}
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd} 10u {vdd} 10.01u 0 15u 0 15.01u {vdd})
vmode mode_drive 0 pwl(0 {vdd} 12u {vdd} 12.01u 0)
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear

.control
set num_threads=1
save out inp
tran 10n 60u 0 20n

let offset = 1e3*(v(out) - v(inp))
meas tran offset_fast_mv avg offset from=9u to=10u
meas tran offset_slow_mv avg offset from=55u to=60u
.endc

.end
