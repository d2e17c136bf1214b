meerkat_opamp output swing against load current, both modes

.param fast=1 slow=0
.param speed=fast side=1

* supply; the load is the swept current alone
vsup vdd 0 {vdd}
iload out 0 dc 0

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* open loop, inputs overdriven by 100 mV about mid-supply as in the swing bench
vinp inp 0 {vdd/2+side*50m}
vinn inn 0 {vdd/2-side*50m}
ven en 0 {vdd}
vmode mode 0 {speed*vdd}

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
set filetype=binary
save out vdd
foreach mode fast slow
  alterparam speed = $mode
  alterparam side = 1
  reset
  dc iload 0 5m 0.1m
  write swing_{$mode}_high.raw out
  meas dc out_high_{$mode} find v(out) at=1m
  meas dc supply_{$mode} find v(vdd) at=1m
  let headroom_high_{$mode}_1ma_mv = 1e3*(supply_{$mode} - out_high_{$mode})
  print headroom_high_{$mode}_1ma_mv
  alterparam side = -1
  reset
  dc iload 0 -5m -0.1m
  write swing_{$mode}_low.raw out
  meas dc out_low_{$mode} find v(out) at=-1m
  let headroom_low_{$mode}_1ma_mv = 1e3*out_low_{$mode}
  print headroom_low_{$mode}_1ma_mv
end
.endc

.end
