meerkat_opamp follower through duty-cycled conversions, both modes, three input levels

* Each conversion powers the macro up from EN, holds the input for ton, and samples at the
* end of ton. The error is the largest |OUT - input| over the last microsecond before each
* sample instant, so ringing fails as surely as a wrong level.
.param ton_slow=10u ton_fast=3u toff=1u edge=10n
.param s1=1u s2={s1+ton_slow+toff} s3={s2+ton_slow+toff}
.param f1={s3+ton_slow+toff} f2={f1+ton_fast+toff} f3={f2+ton_fast+toff}
.param low=0.3 mid={vdd/2} high={vdd-0.3}

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* slow conversions at low, mid and high, a MODE change in power-down, then fast ones
vin in 0 pwl(0 {low} {s2-toff/2} {low} {s2-toff/2+edge} {mid} {s3-toff/2} {mid} {s3-toff/2+edge} {high}
+ {f1-toff/2} {high} {f1-toff/2+edge} {low} {f2-toff/2} {low} {f2-toff/2+edge} {mid}
+ {f3-toff/2} {mid} {f3-toff/2+edge} {high})
ven en_drive 0 pwl(0 0 {s1} 0 {s1+edge} {vdd} {s1+ton_slow} {vdd} {s1+ton_slow+edge} 0
+ {s2} 0 {s2+edge} {vdd} {s2+ton_slow} {vdd} {s2+ton_slow+edge} 0
+ {s3} 0 {s3+edge} {vdd} {s3+ton_slow} {vdd} {s3+ton_slow+edge} 0
+ {f1} 0 {f1+edge} {vdd} {f1+ton_fast} {vdd} {f1+ton_fast+edge} 0
+ {f2} 0 {f2+edge} {vdd} {f2+ton_fast} {vdd} {f2+ton_fast+edge} 0
+ {f3} 0 {f3+edge} {vdd} {f3+ton_fast} {vdd} {f3+ton_fast+edge} 0)
vmode mode_drive 0 pwl(0 0 {f1-toff/2} 0 {f1-toff/2+edge} {vdd})
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* Step markers: every corner of these pulses is a breakpoint, so the time step is 1 ns or less
* over each judging window. They drive nothing.
vstep1 step1 0 pulse(0 1 {s1+ton_slow-1u} 1n 1n 1n 3n 334)
vstep2 step2 0 pulse(0 1 {s2+ton_slow-1u} 1n 1n 1n 3n 334)
vstep3 step3 0 pulse(0 1 {s3+ton_slow-1u} 1n 1n 1n 3n 334)
vstep4 step4 0 pulse(0 1 {f1+ton_fast-1u} 1n 1n 1n 3n 334)
vstep5 step5 0 pulse(0 1 {f2+ton_fast-1u} 1n 1n 1n 3n 334)
vstep6 step6 0 pulse(0 1 {f3+ton_fast-1u} 1n 1n 1n 3n 334)

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save out in
* The largest step is 4 ns, a fifteenth of the 66 ns period at which an unstable slow-mode
* output stage rang; a coarser one lets the gear method damp that ringing away.
tran 1n 45.05u 0 4n

* largest error over the last microsecond before each sample instant
let error = abs(v(out) - v(in))
* sample instants s1, s2, s3 + ton_slow and f1, f2, f3 + ton_fast from the parameters above
meas tran slow_low max error from=10u to=11u
meas tran slow_mid max error from=21u to=22u
meas tran slow_high max error from=32u to=33u
meas tran fast_low max error from=36u to=37u
meas tran fast_mid max error from=40u to=41u
meas tran fast_high max error from=44u to=45u
compose errors values slow_low slow_mid slow_high fast_low fast_mid fast_high
let error_mv = 1e3*vecmax(errors)
print error_mv
.endc

.end
