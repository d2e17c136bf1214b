meerkat_opamp follower loop gain against load capacitance, both modes, three common modes

.param low=0.3 mid={vdd/2} high={vdd-0.3}
.param fast=1 slow=0
.param cm=mid speed=fast cl=20p

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half {cl}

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

.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={cm} v(fb)={cm} v(inn)={cm}

.control
set num_threads=1
set filetype=binary
save out fb
* The post step reads one file for each of these loads, so both lists must agree.
foreach mode fast slow
  alterparam speed = $mode
  foreach place low mid high
    alterparam cm = $place
    foreach load 20p 50p 100p 150p 200p 300p 500p 1000p
      alterparam cl = $load
      reset
      ac dec 100 1 1g
      let loop_gain = -v(out)/v(fb)
      write cload_{$mode}_{$place}_{$load}.raw loop_gain
    end
  end
end
.endc

.end
