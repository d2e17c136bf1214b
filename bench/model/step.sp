meerkat_opamp fast-mode follower, 10 mV step at mid-supply, 20 pF and 100 pF

.param cl=20p

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half {cl}

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* step at 200 ns with a 10 ns edge
vin in 0 pwl(0 {vdd/2-5m} 200n {vdd/2-5m} 210n {vdd/2+5m})
ven en_drive 0 {vdd}
vmode mode_drive 0 {vdd}
rinp in inp 1k
ren en_drive en 1k
rmode mode_drive mode 1k
rinn out inn 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* The 0.1% band of a 10 mV step is 10 uV, so reltol is 1e-5 here.
.options reltol=1e-5 method=gear rshunt=1e12

.control
set num_threads=1
set filetype=binary
save out in vdd
foreach load 20p 100p
  alterparam cl = $load
  reset
  tran 0.5n 1.7u 0 1n
  let supply = -i(vsup)
  write step_{$load}.raw out in supply
end
.endc

.end
