meerkat_opamp follower input-referred noise, both modes, at mid-supply

.param fast=1 slow=0 speed=fast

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
vin in 0 dc {vdd/2} ac 1
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* KLU breaks .noise in this ngspice, so the default sparse solver is kept.
.options reltol=1e-4 method=gear rshunt=1e12
.nodeset v(out)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
set filetype=binary
foreach mode fast slow
  alterparam speed = $mode
  reset
  noise v(out) vin dec 20 10 100meg
  setplot previous
  let density = 1e9*inoise_spectrum
  * 20 points a decade from 10 Hz put 1 kHz and 100 kHz at points 40 and 80
  let miss = abs(frequency[40]/1k - 1) + abs(frequency[80]/100k - 1)
  if miss gt 1e-6
    echo error: 1 kHz and 100 kHz are not points 40 and 80 of the sweep
    quit 1
  end
  let noise_1k_{$mode}_nv = density[40]
  let noise_100k_{$mode}_nv = density[80]
  print noise_1k_{$mode}_nv noise_100k_{$mode}_nv

  * Each device's contribution at 1, 10 and 100 kHz, for the post step that names the
  * largest ones. With one point a summary the density plot holds a vector for every
  * device and for each of its generators.
  noise v(out) vin dec 1 1k 100k 1
  setplot previous
  write noise_{$mode}.raw
end
.endc

.end
