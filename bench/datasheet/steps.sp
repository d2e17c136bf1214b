meerkat_opamp follower steps, small and full-range, both modes, for the datasheet

.param speed=1 cl=20p
.param small=1 full={1-small}
.param low=0.3 high={vdd-0.3} rise=200n fall=2.7u

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half {cl}

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* Input: a 10 mV step at 200 ns, or a full-range step up at rise and back down at fall, each
* with a 10 ns edge. The source that is not in use sits at 0 V.
vsmall in base pwl(0 {small*(vdd/2-5m)} 200n {small*(vdd/2-5m)} 210n {small*(vdd/2+5m)})
vfull base 0 pwl(0 {full*low} {rise} {full*low} {rise+10n} {full*high} {fall} {full*high} {fall+10n} {full*low})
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

* small steps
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

* Full-range steps, judged by the post step from these files. A falling step in fast mode rang
* at 33 to 40 MHz, so the largest step is 1 ns over both records, as the post step checks.
alterparam small = 0
alterparam speed = 1
reset
tran 0.5n 5.2u 0 1n
write full_fast.raw out in
alterparam speed = 0
alterparam fall = 15.2u
reset
tran 0.5n 30.2u 0 1n
write full_slow.raw out in
.endc

.end
