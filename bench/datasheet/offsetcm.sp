meerkat_opamp input offset as a follower at 0.3 V, mid-supply and vdd - 0.3 V, both modes

.param fast=1 slow=0 speed=fast ramp=2u
.param low=0 mid=1 high=2 place=mid
.param level={place == low ? 0.3 : place == mid ? vdd/2 : vdd - 0.3}

* Each run starts from a supply ramp with EN high and every node at ground (uic), like the offset
* bench of the sign-off, with the input ramped to its level.

* supply and load
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vmid half 0 pwl(0 0 {ramp} {vdd/2})
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 pwl(0 0 {ramp} 5u)
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* enabled from the start of the supply ramp
vin in 0 pwl(0 0 {ramp} {level})
ven en_drive 0 pwl(0 0 {ramp} {vdd})
vmode mode_drive 0 pwl(0 0 {ramp} {speed*vdd})
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear

.control
set num_threads=1
save out inp
foreach mode fast slow
  alterparam speed = $mode
  foreach where low mid high
    alterparam place = $where
    reset
    tran 10n 12u 0 10n uic
    let offset = 1e3*(v(out) - v(inp))
    meas tran offset_{$where}_{$mode}_mv avg offset from=11u to=12u
  end
end
.endc

.end
