meerkat_opamp output swing into the full load, both modes

.param overdrive=50m
.param up={vdd/2 + overdrive} down={vdd/2 - overdrive}

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* Open loop: output high, low, then the same in slow mode. The slow-mode output slews at about
* 0.2 V/us at 3.6 V and 105 C, so its swing from rail to rail gets 28 us.
vinp in_p 0 pwl(0 {up} 11u {up} 11.01u {down} 24u {down} 24.01u {up} 46u {up} 46.01u {down})
vinn in_n 0 pwl(0 {down} 11u {down} 11.01u {up} 24u {up} 24.01u {down} 46u {down} 46.01u {up})
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd} 21u {vdd} 21.01u 0 26u 0 26.01u {vdd} 76u {vdd} 76.01u 0)
vmode mode_drive 0 pwl(0 {vdd} 23u {vdd} 23.01u 0)
rinp in_p inp 1k
rinn in_n inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save out vdd
tran 10n 77u 0 20n

let headroom_high = 1e3*(v(vdd) - v(out))
let headroom_low = 1e3*v(out)
meas tran headroom_high_fast_mv avg headroom_high from=9u to=10u
meas tran headroom_low_fast_mv avg headroom_low from=19u to=20u
meas tran headroom_high_slow_mv avg headroom_high from=44u to=45u
meas tran headroom_low_slow_mv avg headroom_low from=74u to=75u
.endc

.end
