meerkat_opamp follower woken by EN pulse trains and by a clean EN edge, both modes

* Each train holds EN high for high_time and low for 50 ns, between half-supply crossings, and
* then high for good: the short train for 300 ns, the rewake for 4 us, long enough for the
* macro to settle in either mode. The clean wake-up has only the last rise, after a power-down
* that started from its operating point. Every figure is taken after the last rise.
.param speed=1 train=1
.param first=2u high_time=300n low_time=50n edge=10n
.param final={first + train*(high_time + low_time)}

* supply and load
vsup vdd 0 {vdd}
vmid half 0 {vdd/2}
rload out half 10k
cload out half 20p

* bias current mirror
iref nref 0 5u
xmref nref nref vdd vdd sg13_hv_pmos w=8u l=2u
xmbias ibias nref vdd vdd sg13_hv_pmos w=8u l=2u

* Input 10 mV above the level that the load holds in power-down. Without the train the pulse's
* source sits at 0 V and the second source alone gives the clean rise.
vin in 0 {vdd/2 + 10m}
vpulse en_drive en_last pwl(0 0 {first} 0 {first+edge} {train*vdd} {first+high_time} {train*vdd}
+ {first+high_time+edge} 0)
vlast en_last 0 pwl(0 0 {final} 0 {final+edge} {vdd})
vmode mode_drive 0 {speed*vdd}
rinp in inp 1k
rinn out inn 1k
ren en_drive en 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

* A 1 TOhm shunt on every node gives the power-down nets, which only off devices touch, a DC
* path, so the operating point converges instead of falling back to a transient one.
.options reltol=1e-4 method=gear rshunt=1e12

.control
set num_threads=1
save out in en vdd vsup#branch

* Each record runs 6 us past the last rise in fast mode and 10 us in slow mode, which wakes
* in about 2.6 us.
foreach speed 1 0
  if $speed = 1
    set mode = fast
    let span = 6u
  else
    set mode = slow
    let span = 10u
  end
  foreach case 1 2 3
    if $case = 1
      set kind = train
      let train = 1
      let high = 300n
    end
    if $case = 2
      set kind = rewake
      let train = 1
      let high = 4u
    end
    if $case = 3
      set kind = clean
      let train = 0
      let high = 300n
    end
    alterparam speed = $speed
    alterparam train = $&train
    alterparam high_time = $&high
    reset
    let record_end = 2u + train*(high + 50n) + span
    tran 1n $&record_end 0 5n

    * EN at half supply. A train without its fall or second rise fails a measure; EN high
    * before a clean wake-up, or low again after the last rise, stops the run.
    let en_half = v(en) - v(vdd)/2
    if $case lt 3
      meas tran first_{$kind}_{$mode} when en_half=0 rise=1
      meas tran off_{$kind}_{$mode} when en_half=0 fall=1
      meas tran on_{$kind}_{$mode} when en_half=0 rise=2
      let {$kind}_high_{$mode}_ns = 1e9*(off_{$kind}_{$mode} - first_{$kind}_{$mode})
      let {$kind}_low_{$mode}_ns = 1e9*(on_{$kind}_{$mode} - off_{$kind}_{$mode})
      print {$kind}_high_{$mode}_ns {$kind}_low_{$mode}_ns
    else
      meas tran on_{$kind}_{$mode} when en_half=0 rise=1
    end
    let on = on_{$kind}_{$mode}
    let early = vecmax((time lt on - 20n)*en_half)
    if $case = 3
      if early gt 0
        echo error: EN was high before the clean wake-up
        quit 1
      end
    end
    let dropped = vecmax(-(time gt on + 20n)*en_half)
    if dropped gt 0
      echo error: EN fell again after the last rise of the $kind run
      quit 1
    end

    * Error and supply from the last rise on. An output that never comes within 1 mV gives
    * the rest of the record as its wake time.
    let since_us = 1e6*(time - on)
    let after = time ge on
    let error = abs(v(out) - v(in))
    let dip_{$kind}_{$mode}_mv = 1e3*vecmax(error*after)
    let peak_supply_{$kind}_{$mode}_ua = 1e6*vecmax(-i(vsup)*after)
    let wake_{$kind}_{$mode}_us = vecmax(since_us*after*(error ge 1m))
    print dip_{$kind}_{$mode}_mv peak_supply_{$kind}_{$mode}_ua wake_{$kind}_{$mode}_us
  end
end
.endc

.end
