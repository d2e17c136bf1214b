meerkat_opamp follower small step, both modes, for the datasheet's plots

.param speed=1 cl=20p

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half {cl}

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* 10 mV step at 200 ns with a 10 ns edge
vin in 0 pwl(0 {vdd/2-5m} 200n {vdd/2-5m} 210n {vdd/2+5m})
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
ren en_drive en 1k
rmode mode_drive mode 1k
rinn out inn 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* The 0.1% band of a 10 mV step is 10 uV, so reltol is 1e-5 here.
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
set filetype=binary
save out in
tran 0.5n 1.2u 0 1n
write step_fast.raw out in
meas tran before_fast find v(out) at=199n
meas tran after_fast find v(out) at=1.2u
let step_fast_mv = 1e3*(after_fast - before_fast)
print step_fast_mv
alterparam speed = 0
reset
tran 5n 12u 0 10n
write step_slow.raw out in
meas tran before_slow find v(out) at=199n
meas tran after_slow find v(out) at=12u
let step_slow_mv = 1e3*(after_slow - before_slow)
print step_slow_mv
.endc

.end
