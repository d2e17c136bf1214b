meerkat_opamp open-loop response and output admittance at mid-supply, both modes

.param fast=1 slow=0
.param speed=fast drive=1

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
vin in 0 {vdd/2}
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
ren en_drive en 1k
rmode mode_drive mode 1k

* Loop broken at the inverting input. With drive=1 the loop is driven at fb; with drive=0 a
* current into OUT reads the open-loop output impedance in parallel with the load.
rbreak out fb 1meg
cbreak inject fb 1
vinject inject 0 dc 0 ac {drive}
iout 0 out dc 0 ac {1-drive}
rinn fb inn 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(fb)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
set filetype=binary
save out fb
foreach mode fast slow
  alterparam speed = $mode
  alterparam drive = 1
  reset
  ac dec 100 1 300meg
  let loop_gain = -v(out)/v(fb)
  write loop_{$mode}.raw loop_gain
  alterparam drive = 0
  reset
  ac dec 100 1 300meg
  let zout = v(out)
  write zout_{$mode}.raw zout
end
.endc

.end
