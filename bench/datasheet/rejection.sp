meerkat_opamp follower common-mode and supply rejection, both modes, at mid-supply

* The common-mode source sits in series with both inputs, and the ripple rides on VDD or VSS.
* Each output response is divided by the follower's closed-loop gain, which refers it to the input.
.param fast=1 slow=0 speed=fast
.param signal=1 cmrr=2 psrr=3 psrrn=4 drive=signal

* supply and load
* The mirror has a clean supply of its own, so the ripple reaches the macro's pins only. A
* 0 V source in series with VDD instead made the operating point fall back to a transient one.
vsup vdd 0 dc {vdd} ac {drive==psrr}
vneg vss 0 dc 0 ac {drive==psrrn}
vclean clean 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref clean clean sg13_hv_pmos w=8u l=2u
xmbias ibias nref clean clean sg13_hv_pmos w=8u l=2u

* inputs and controls, with the common-mode source on both sides of the loop
vin in 0 dc {vdd/2} ac {drive==signal}
vcmp in_cm in dc 0 ac {drive==cmrr}
vcmn fb out dc 0 ac {drive==cmrr}
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in_cm inp 1k
rinn fb inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd vss meerkat_opamp

.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
save out
foreach mode fast slow
  alterparam speed = $mode
  alterparam drive = signal
  reset
  ac dec 10 1k 100k
  let closed = v(out)
  set closed_plot = $curplot

  foreach figure cmrr psrr psrrn
    alterparam drive = $figure
    reset
    ac dec 10 1k 100k
    let rejection = db({$closed_plot}.closed/v(out))
    meas ac {$figure}_1k_{$mode}_db find rejection at=1k
    meas ac {$figure}_100k_{$mode}_db find rejection at=100k
  end
end
.endc

.end
