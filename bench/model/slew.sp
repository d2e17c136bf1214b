meerkat_opamp follower slewing 1.5 V both ways, and output limits open loop, both modes

.param fast=1 slow=0
.param speed=fast rise=200n fall=1.5u
.param low={vdd/2-0.75} high={vdd/2+0.75}
.param side=1 closed=1

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* Follower for the slew runs. For the output limits the loop is opened and the inputs are
* overdriven by 100 mV about mid-supply, as in the swing bench.
vin in 0 pwl(0 {low} {rise} {low} {rise+10n} {high} {fall} {high} {fall+10n} {low})
vinp inp_open 0 {vdd/2+side*50m}
vinn inn_open 0 {vdd/2-side*50m}
rinp in inp {1k+(1-closed)*1e15}
rinp_open inp_open inp {1k+closed*1e15}
rinn out inn {1k+(1-closed)*1e15}
rinn_open inn_open inn {1k+closed*1e15}
ven en_drive 0 {vdd}
vmode mode_drive 0 {speed*vdd}
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
set filetype=binary
save out in vdd
tran 1n 3u 0 2n
write slew_fast.raw out in

alterparam speed = slow
alterparam rise = 0.5u
alterparam fall = 15.5u
reset
tran 10n 30u 0 20n
write slew_slow.raw out in

* output limits at each mode and direction
alterparam closed = 0
foreach mode fast slow
  alterparam speed = $mode
  alterparam side = 1
  reset
  op
  write limit_{$mode}_high.raw out vdd
  alterparam side = -1
  reset
  op
  write limit_{$mode}_low.raw out vdd
end
.endc

.end
