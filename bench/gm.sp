meerkat_opamp input gm across the common-mode range, from the loop gain

.param fast=1 slow=0 speed=fast
.param step=0 steps=20
.param cm={vdd*step/steps}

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

* loop broken at the inverting input, shifted so that the output stays at mid-supply
rbreak out shifted 1meg
vshift fb shifted {cm - vdd/2}
cbreak inject fb 1
vinject inject 0 dc 0 ac 1
rinn fb inn 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* A 1 TOhm shunt on every node and a start at the right levels help the operating point
* converge at every common mode. The loop is broken by 1 MOhm and 1 F rather than by an
* inductor, because an inductor holds the loop open in ngspice's transient fallback, and
* the AC run then reads a dead loop.
.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(inn)={cm}

.control
set num_threads=1
set filetype=binary
save out fb

* every step from 0 to steps, as the post step expects
let index = 0
foreach mode fast slow
  let const.index = 0
  while index <= 20
    alterparam speed = $mode
    alterparam step = $&index
    reset
    ac dec 10 10 100meg
    let loop_gain = -v(out)/v(fb)
    write gm_{$mode}_{$&index}.raw loop_gain
    let const.index = index + 1
  end
end
.endc

.end
