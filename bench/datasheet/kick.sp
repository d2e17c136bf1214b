meerkat_opamp follower glitch when MODE changes while enabled, at mid-supply

.param edge=10n to_slow=2u to_fast=12u

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* enabled throughout, fast, then slow, then fast again
vin in 0 {vdd/2}
ven en_drive 0 {vdd}
vmode mode_drive 0 pwl(0 {vdd} {to_slow} {vdd} {to_slow+edge} 0 {to_fast} 0 {to_fast+edge} {vdd})
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* Step markers: a breakpoint every nanosecond for 2 us from each MODE edge, so the kick is
* taken with a 1 ns step. They drive nothing.
vstep1 step1 0 pulse(0 1 {to_slow} 1n 1n 1n 3n 667)
vstep2 step2 0 pulse(0 1 {to_fast} 1n 1n 1n 3n 667)

.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
save out in mode vdd
* Away from the edges the largest step is 4 ns, a fifteenth of the 66 ns period at which an
* unstable slow-mode output stage rang.
tran 1n 18u 0 4n

* MODE at half supply
* A MODE drive that never moves fails these measures, which void the run, so it can't pass
* as a small kick.
let mode_half = v(mode) - v(vdd)/2
meas tran edge_to_slow when mode_half=0 fall=1
meas tran edge_to_fast when mode_half=0 rise=1

* Both windows open where the MODE drive starts to move (to_slow and to_fast above), because
* the output leaves its level before MODE reaches half supply.
let error = abs(v(out) - v(in))
let slow_window = (time >= 2u)*(time lt 12u)
let fast_window = time >= 12u
let kick_to_slow_mv = 1e3*vecmax(error*slow_window)
let kick_to_fast_mv = 1e3*vecmax(error*fast_window)
print kick_to_slow_mv kick_to_fast_mv

* Recovery runs from MODE at half supply to the last time that the error is 1 mV or more. An
* output that never comes back gives the rest of the window (10 us to slow, 6 us to fast).
let recover_to_slow_us = vecmax(1e6*(time - edge_to_slow)*(error >= 1m)*slow_window)
let recover_to_fast_us = vecmax(1e6*(time - edge_to_fast)*(error >= 1m)*fast_window)
print recover_to_slow_us recover_to_fast_us
.endc

.end
