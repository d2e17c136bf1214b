meerkat_opamp follower through duty-cycled conversions

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* one slow conversion, then three fast ones at 0.3 V, mid-supply and vdd - 0.3 V
vin in 0 pwl(0 {vdd/2} 57u {vdd/2} 57.01u 0.3 72u 0.3 72.01u {vdd/2} 87u {vdd/2} 87.01u {vdd-0.3})
ven en_drive 0 pwl(0 0 5u 0 5.01u {vdd} 55u {vdd} 55.01u 0 60u 0 60.01u {vdd} 70u {vdd} 70.01u 0
+ 75u 0 75.01u {vdd} 85u {vdd} 85.01u 0 90u 0 90.01u {vdd} 100u {vdd} 100.01u 0)
vmode mode_drive 0 pwl(0 0 57u 0 57.01u {vdd})
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear

.control
set num_threads=1
save out in
tran 10n 102u 0 20n

* error at each sample instant
let error = abs(v(out) - v(in))
meas tran slow_mid find error at=45u
meas tran fast_low find error at=68u
meas tran fast_mid find error at=83u
meas tran fast_high find error at=98u
compose errors values slow_mid fast_low fast_mid fast_high
let error_mv = 1e3*vecmax(errors)
print error_mv
.endc

.end
