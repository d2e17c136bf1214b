Design review
=============

The plan of meerkat-drive was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and they worked each case by hand. A second reading of the plan later
added two more cases (C1 and C2). The table keeps every finding, the fix that the circuit or the
benches carry now, and the run that covers it. Where the circuit moved away from the plan's fix,
the entry says so.

Figures quoted here come from ``signoff run signoff/meerkat.toml`` and ``make size`` on the
schematic netlist with estimated wire loads. Nothing here comes from a drawn layout yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 36 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Phase margin budgeted at typical. At ff_hot with the smallest Cc the inner poles near
       32 MHz leave about 47 degrees.
     - high
     - Phase margin is checked at every corner and at three common modes. The output stage runs
       300 uA in fast mode and the cascoded Miller capacitors return at the folding nodes, which
       puts a left-half-plane zero near the crossing. The worst fast-mode margin is 69.9 degrees
       at ff_hot.
     - row pm_fast (bench loop)
   * - R2
     - Unity-gain frequency under 20 % margin at ss_hot with the largest Cc and one pair carrying
       the tail.
     - medium
     - Input gm is at least 320 uS at typical over the whole range, Cc is 2.8 pF to each
       cascode source. The lowest crossing is 7.9 MHz at ss_hot.
     - row ugf_fast (bench loop, lowest of three common modes), ugf_min_fast_mhz of bench gm
   * - R3
     - Bias nodes slower than the wake-up budget (VBPS near 300 ns at ss_cold).
     - high as a budget
     - VBPS and VBNS carry 16 uA in fast mode. The nodes still settle in 0.7 to 1.15 us, not
       the 150 ns of the budget, because the scaled root and the tail gate share one node fed by
       the 1 uA root feed, and the VCP and VCN legs charge about 1.2 pF of cascode gate from
       2 uA. A 3 uA root feed was tried: VBPT, VBNS and VBPS then settled in about 0.4 us, but
       VCP and VCN still took 0.8 to 1.2 us and wake-up did not improve, so the 1 uA feed was
       kept. Wake-up is met with margin (1.13 us at ss_hot against 2 us).
     - row wake_fast and the settle_*_ns figures of bench wakeup
   * - R4
     - Slow-mode current miscounted; DIBL between the replica stacks and the output devices.
     - medium
     - The scaled root has its own 1 uA feed. The output nMOS is 1 um long, because at 0.5 um
       its DIBL raised the slow-mode current at the top of the input range. The In/2 adders take
       their diode current at In/4. Worst slow-mode current 45.2 uA at tt.
     - row iq_slow (bench supply), branch table of ``make size MODE=slow``
   * - R5
     - The core does not fit 120 x 120 um.
     - high as a budget
     - Planned at 140 x 140 um. The core is not drawn yet.
     - pending item layout
   * - R6
     - Slow mode pushes the output-side cascodes into triode at ff_hot.
     - high
     - The cascode bias diodes run at the cascodes' density in each mode, and the rppd level
       shift is 0.3 V in fast mode and 0.2 V in slow mode. That alone left the top cascode below
       saturation at ff_hot in slow mode, so three quarters of each output device is parked in
       slow mode. The active quarter then runs at four times the density and lifts GP and GN by
       about 60 mV. At ff_hot in slow mode the cascodes keep 33 to 86 mV with the output at
       mid-supply. A further fault at that corner, a negative common-mode conductance from the
       substrate current of the class-AB control nMOS, was fixed as the design notes describe.
       The worst slow-mode gain is 89.0 dB at ss_hot.
     - row gain_slow, stack margins of ``make size MODE=slow``
   * - R7
     - The wake-up bench would pass an amplifier that never wakes, since OUT rests at VDD/2.
     - medium
     - The follower input sits 10 mV above mid-supply, and the settle measure fails if OUT never
       enters the 1 mV band. The planted fault is not built yet.
     - bench wakeup, pending item fault_wake_disabled
   * - R8
     - Output quiescent current follows the common mode through the floating branch.
     - medium
     - A second output of the switch mirror adds In/2 to each top node. The floating branch
       carries 22.7 to 23.0 uA over the range at typical in fast mode.
     - rows iq_fast and iq_slow (worst of three common modes), branch table of ``make size``
   * - R9
     - Slow-mode compensation plates float in fast mode and leave the rails.
     - medium
     - Transmission gates tie the free plates to OUT in fast mode, and CCP and CCN are clamped
       in power-down. The function bench runs a slow conversion, a mode change in power-down and
       fast conversions at 0.3 V and VDD - 0.3 V. Worst error 0.040 mV at ff_hot.
     - row function
   * - R10
     - No saturation margin above GP at ff_hot when the output sinks.
     - medium
     - Top sources at IC about 3 with 2 um length, cascodes near IC 1, 0.3 V level shift. At
       ff_hot with the follower at 0.3 V the top source keeps 0.11 V and the output-side cascode
       0.104 V in fast mode, just above the 0.1 V goal, and the function row holds at that corner.
     - row function at ff_hot, stack margins of ``make size``
   * - R11
     - Class-AB stacks lose headroom to body effect.
     - medium
     - The control pMOS and its replica sit in wells tied to their own sources. The VABN stack
       keeps 0.68 V of headroom at ss_cold in fast mode.
     - class-AB stack table of ``make size``, rows swing and function at ss_cold
   * - R12
     - Input gm deviation at the stretch limit.
     - low
     - Not fixed in this cut. The p pair runs near IC 1 rather than 0.3 (IC 0.3 would need about
       940 um per side), and the deviation reaches 14.7 % in fast mode and 18.1 % in slow mode at ff_hot.
     - stretch rows gm_flat_fast and gm_flat_slow (bench gm)
   * - C1
     - The model's fixed second pole gives a false settling-against-load record, because the
       load pole moves with the load capacitance and row model_settle compares at 20 pF only.
     - medium
     - The model is not built yet. Its description in the pending list carries the rule: the
       second pole is formed at OUT from the output transconductance and the real load, and
       the model bench compares at a second, larger load as well.
     - pending items model and meerkat:spec:model_settle
   * - C2
     - Bandwidth and phase margin gated only at mid-supply, where one pair may be off.
     - medium
     - The loop bench runs the follower at 0.3 V, VDD/2 and VDD - 0.3 V in both modes and prints
       the lowest crossing and the lowest margin. Gain stays at mid-supply.
     - rows ugf_fast, pm_fast and pm_slow (bench loop)
