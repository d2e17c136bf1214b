meerkat_opamp follower loop gain, both modes, across the input range

.param low=0.3 mid={vdd/2} high={vdd-0.3}

* through the tail's hand-over between the pairs, every 0.025 VDD from 0.45 to 0.85 VDD
.param c450={0.45*vdd} c475={0.475*vdd} c525={0.525*vdd} c550={0.55*vdd} c575={0.575*vdd}
.param c600={0.6*vdd} c625={0.625*vdd} c650={0.65*vdd} c675={0.675*vdd} c700={0.7*vdd}
.param c725={0.725*vdd} c750={0.75*vdd} c775={0.775*vdd} c800={0.8*vdd} c825={0.825*vdd}
.param c850={0.85*vdd}
.param fast=1 slow=0
.param cm=mid speed=fast

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* inputs and controls
vin in 0 {cm}
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
ren en_drive en 1k
rmode mode_drive mode 1k

* loop broken at the inverting input
rbreak out fb 1meg
cbreak inject fb 1
vinject inject 0 dc 0 ac 1
rinn fb inn 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* A 1 TOhm shunt on every node and a start at the common mode help the operating point
* converge at every common mode. The loop is broken by 1 MOhm and 1 F rather than by an
* inductor, because an inductor holds the loop open in ngspice's transient fallback, and
* the AC run then reads a dead loop.
.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={cm} v(fb)={cm} v(inn)={cm}

.control
set num_threads=1
set filetype=binary
save out fb
foreach mode fast slow
  foreach place low mid high c450 c475 c525 c550 c575 c600 c625 c650 c675 c700 c725 c750 c775 c800 c825 c850
    alterparam speed = $mode
    alterparam cm = $place
    reset
    ac dec 100 1 1g
    let loop_gain = -v(out)/v(fb)
    write loop_{$mode}_{$place}.raw loop_gain
  end
end
.endc

.end
