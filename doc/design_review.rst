Design review
=============

The plan of meerkat-drive was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and they worked each case by hand. A second reading of the plan added
two cases (C1 and C2), a review of the first whole circuit added R13 to R16, a review of the plan
for the drawn core and the model added R17 to R20, and runs at limits, faults and mode changes on
the first circuit added R21 to R23. The review of the signed-off core added F1 to F7, and the review
of the plan for revision B added P3 and P6 (the rest of that review belongs to the gain stage,
which is not built yet), and a reading of the drawn core against the kit's latch-up rules added
L1. The table keeps every finding, the fix that the circuit, the
benches or the layout carry now, and the row or run that covers it. Where the circuit moved away
from the plan's fix, the entry says so. Figures of the rows are in the README, and the failures met
on the way, with their figures, are in the design notes.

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
     - Phase margin is checked at every corner, at every 0 dB crossing and at nineteen common
       modes, through the tail's hand-over as well as at both ends of the range.
       The output stage runs 300 uA in fast mode and the cascoded Miller capacitors return at the
       folding nodes, which puts a left-half-plane zero near the crossing.
     - row pm_fast (bench loop)
   * - R2
     - Unity-gain frequency under 20 % margin at ss_hot with the largest Cc and one pair carrying
       the tail.
     - medium
     - Input gm over the whole range and 2.8 pF to each cascode source. The tail was later cut to
       32 uA for gain margin (R14), which leaves the lowest crossing at ss_hot with about 20 %
       margin on the extracted core.
     - row ugf_fast (bench loop, lowest of its nineteen common modes), row ugf_fast_extracted of the
       drawn core, ugf_min_fast_mhz of bench gm
   * - R3
     - Bias nodes slower than the wake-up budget (VBPS near 300 ns at ss_cold).
     - high as a budget
     - VBPS and VBNS carry 16 uA in fast mode. The nodes still settle in about 0.7 to 1.2 us, not
       the 150 ns of the budget, because the scaled root and the tail gate share one node fed by
       the 1 uA root feed. A 3 uA root feed was tried on the first circuit and did not shorten
       wake-up, so the 1 uA feed was kept. VCN now has its own feed diode (R21). Wake-up is met
       with margin.
     - row wake_fast and the settle_*_ns figures of bench wakeup
   * - R4
     - Slow-mode current miscounted; DIBL between the replica stacks and the output devices.
     - medium
     - The scaled root has its own 1 uA feed. The output nMOS is 1 um long, because at 0.5 um its
       DIBL raised the slow-mode current at the top of the input range. The In/2 adders take
       their diode current at In/4.
     - row iq_slow (bench supply), branch table of ``make size MODE=slow``
   * - R5
     - The core does not fit 120 x 120 um.
     - high as a budget
     - The core is drawn at 175 x 146 um, with the five capacitors over the bias block and between
       the output bands, and a channel between the columns for the compensation switches and the
       routes.
     - meerkat_opamp.area_um2 of ``signoff run signoff/meerkat_core.toml``
   * - R6
     - Slow mode pushes the output-side cascodes into triode at ff_hot.
     - high
     - The cascode bias diodes run at the cascodes' density in each mode, and the rppd level
       shift is 0.3 V in fast mode and 0.25 V in slow mode. That alone left the top cascode below
       saturation at ff_hot in slow mode, so three quarters of each output device is parked in
       slow mode, which lifts GP and GN by about 60 mV. A negative common-mode conductance from
       the substrate current of the class-AB control nMOS was fixed as the design notes describe.
     - row gain_slow, stack margins of ``make size MODE=slow``
   * - R7
     - The wake-up bench would pass an amplifier that never wakes, since OUT rests at VDD/2.
     - medium
     - The follower input sits 10 mV above mid-supply, and the bench judges OUT against its input
       (R17).
     - row wake_fast, planted fault vcp_clamp_polarity
   * - R8
     - Output quiescent current follows the common mode through the floating branch.
     - medium
     - A second output of the switch mirror adds In/2 to each top node, so the floating branch
       current stays constant over the range.
     - rows iq_fast and iq_slow (worst of three common modes), branch table of ``make size``
   * - R9
     - Slow-mode compensation plates float in fast mode and leave the rails.
     - medium
     - Transmission gates tie the free plates to OUT in fast mode, and CCP and CCN are clamped
       in power-down. The function bench runs slow conversions, a mode change in power-down and
       fast conversions at 0.3 V, VDD/2 and VDD - 0.3 V.
     - row function
   * - R10
     - No saturation margin above GP at ff_hot when the output sinks.
     - medium
     - Top sources at IC about 3 with 2 um length, cascodes below IC 1, 0.3 V level shift.
     - row function at ff_hot (conversions at 0.3 V), stack margins of ``make size``
   * - R11
     - Class-AB stacks lose headroom to body effect.
     - medium
     - The control pMOS and its replica sit in wells tied to their own sources, in the layout
       too.
     - class-AB stack table of ``make size``, rows swing and function at ss_cold
   * - R12
     - Input gm deviation at the stretch limit.
     - low
     - Not fixed. The p pair runs near IC 1 rather than 0.3 (IC 0.3 would need about 940 um per
       side); one recorded attempt at equal pair gm is in the design notes.
     - stretch rows gm_flat_fast and gm_flat_slow (bench gm)
   * - C1
     - The model's fixed second pole gives a false settling-against-load record, because the
       load pole moves with the load capacitance and row model_settle compares at 20 pF only.
     - medium
     - The model's second pole is formed at OUT by its output transconductance, measured on
       the core's open-loop output admittance, into the testbench's own load. The model bench
       compares at 100 pF as well, where the model settles 13 to 39 % faster than the core,
       because the core's pole pair above the crossing also moves with the load.
     - row model_settle, and settle_error_100p_pct of the model bench (printed, not gated)
   * - C2
     - Bandwidth and phase margin gated only at mid-supply, where one pair may be off.
     - medium
     - The loop bench runs the follower at 0.3 V, VDD/2 and VDD - 0.3 V in both modes and prints
       the lowest crossing and the lowest margin. Gain stays at mid-supply.
     - rows ugf_fast, pm_fast and pm_slow (bench loop)
   * - R13
     - Slow mode oscillates at 14 to 16 MHz as a follower near either rail, hidden by a loop post
       that read the first crossing only, a function bench at mid-supply only and a 20 ns step.
     - high
     - The loop post judges every 0 dB crossing and prints gain margins, the function bench runs
       slow and fast conversions at three levels and judges the last microsecond before each
       sample with a 1 ns step, and the slow-mode capacitors became plain Miller capacitors at
       the output gates. Both benches failed on the first circuit before the fix.
     - rows pm_slow and function at every corner, the resonant test loops of the measurement
       tests
   * - R14
     - Fast-mode gain margin of 6.8 to 10.4 dB.
     - medium
     - Wider cascodes and a 32 uA tail. The loop bench prints gain_margin_fast_db and
       gain_margin_slow_db; the largest load for 45 degrees belongs to the datasheet, which is
       not built yet.
     - gain-margin figures of bench loop, pending item datasheet
   * - R15
     - Every transient bench starts from an operating point that converged only by the
       transient fallback.
     - low
     - A 1 TOhm shunt on every node gives the power-down nets a DC path, so the operating point
       converges; the AC benches also break the loop resistively.
     - the run logs of every bench (no "Transient op started")
   * - R16
     - Noise twice that of the nearest product.
     - low
     - Not built: input noise belongs to the datasheet.
     - pending item datasheet
   * - R17
     - The wake-up bench judged OUT against its own final value, so a railed or dead output
       passed or voided the run.
     - high
     - The bench judges ``|OUT - input|`` and prints the run length when OUT never enters the 1 mV
       window.
     - row wake_fast, planted fault vcp_clamp_polarity, which fails it
   * - R18
     - A circuit fault patched only in spice/ never reaches the simulated netlist once the core is
       drawn.
     - high
     - The planted circuit fault patches the layout script and spice/ alike and rebuilds the
       layout, and the probed bias nets are labelled in the top cell.
     - planted fault vcp_clamp_polarity in ``signoff run signoff/meerkat.toml``
   * - R19
     - Two poles cannot follow the fast-mode settling; a doublet near 2 MHz.
     - high
     - The model has the doublet, fitted with the poles above the crossing to the open-loop
       response at each corner. Its node is VCN, the bottom-cascode gate bias (design notes).
     - row model_settle at every corner; without the doublet the bench fails by 42 to 53 %
   * - R20
     - Extraction can push CI past 30 minutes.
     - medium
     - The extraction has 348 transistor fingers. The transient benches were shortened, and the
       function bench steps at 4 ns with 1 ns over its judging windows. The wall time of the last
       whole run is in the README.
     - wall time of ``.ci/run``
   * - R21
     - Both output devices conduct during wake-up: OUT dips by up to 1.7 V and the supply peaks
       at 1.25 mA.
     - medium
     - VCN has its own feed diode and VABN is fed from the scaled root, so both come up ahead of
       VABP. The wakeup bench prints the dip and the peak supply current.
     - excursion_mv and peak_supply_ua of bench wakeup, design notes
   * - R22
     - Switching to slow mode while enabled kicks OUT by half a volt.
     - low
     - None needed for the specification; the datasheet states that MODE changes in
       power-down and gives the kick and its recovery at every corner.
     - the datasheet's kick bench
   * - R23
     - Fast mode has little margin beyond the rated 20 pF.
     - low
     - The datasheet gives the largest load for 45 degrees at every corner, in both modes.
     - the datasheet's cload bench, and the model bench's 100 pF comparison
   * - F1
     - The nMOS-only switches into ABNCTRL and VABNF sit below threshold at ss_cold, so VABN
       creeps for about 10 us after EN and the output stage runs low through a conversion.
     - medium
     - Both switches are transmission gates. The VCP and VCN legs were made eight times stronger
       in fast mode as well, so every class-AB and cascode bias node settles within 1.5 us.
     - drift_mv of bench wakeup at every corner, with a 40 us record, and the datasheet
   * - F2
     - The bottom mirror's flicker noise sets the input noise, 117 nV/rtHz at 1 kHz in fast mode.
     - medium
     - Rppd degeneration of the bottom mirror, with the mirror near weak inversion so that the
       drop fits under PP, and of the top sources and their bias diode.
     - the datasheet's noise figures and the noise bench's three largest contributors
   * - F3
     - Slow-mode PSRR of 21 dB at 100 kHz, because Cc is split equally between nodes that follow
       VDD and VSS.
     - medium
     - The cascode capacitors split 2.1 pF to 3.5 pF towards VSS, and the slow pair is 1.4 pF on
       each gate (H1). Further towards VSS the gain margin fell under 10 dB; the 60 and 40 dB
       targets are not met (design notes, three attempts).
     - the datasheet's rejection figures, both rails, and the gain margins of bench loop
   * - F4
     - The VCN doublet doubles the fast-mode 0.1 % settling (172 ns at tt).
     - medium
     - The VCN leg is eight times stronger in fast mode only, fed from its own diode so VCN still
       rises first. The adders run at 1 um with their diode at In/2, which removed a second tail
       at the hand-over at ss_hot.
     - settle_macro_ns of bench model at every corner, and the datasheet
   * - F5
     - The switch mirror's ratio gives the n-only range 1.2 to 1.4 times the p-only gm.
     - low
     - The switch mirror at 0.8. The datasheet gives the offset at 0.3 V, mid-supply and
       VDD - 0.3 V of common mode.
     - stretch rows gm_flat_fast and gm_flat_slow at every corner, and the datasheet's offsetcm
       bench
   * - F6
     - A falling full-range step in fast mode rings at 31 to 40 MHz and rebounds by up to 106 mV
       (extracted, ff_hot).
     - medium
     - Cause found with the device currents (design notes): the off input device's gate charge
       lands on PP through the on device and cuts off both output-side cascodes. Three fixes cost
       a row or made rising steps ring, so none is made; the datasheet gives the rebound.
     - rebound figures of the datasheet's steps bench at every corner
   * - F7
     - Re-enabling soon after power-down doubles the wake-up dip at ss_cold.
     - medium
     - PT, LN and SWD kept their enabled levels through power-down; they now have power-down
       clamps, and a re-wake after 50 ns is as clean as a first wake-up.
     - the datasheet's pulses bench at every corner
   * - P3
     - Raising the VCN shift for the noise fix puts the p pair in triode near 0 V of input at
       ff_hot.
     - medium to high
     - The mirror's degeneration fits mostly under PP; the fast-mode VCN shift rose by 30 mV, so
       the p pair keeps 4.2 UT at ff_hot with the input at 0 V.
     - the input pairs' VSD in ``make size`` at ss_cold and ff_hot, and row gm_flat_fast at
       ff_hot
   * - P6
     - PSRR from both rails can't both rise by returning Cc to one rail.
     - low
     - The datasheet gives PSRR from VSS beside PSRR from VDD.
     - the datasheet's rejection bench
   * - H1
     - Slow-mode margin 46 deg just below the hand-over while OUT sources the load (ff, 3.6 V,
       -40 C).
     - high
     - 2.5 pF from GN to GP carries the p pair's signal on to the output pMOS.
     - row pm_slow at nineteen common modes, ``make crossed``
   * - L1
     - Across the top of the summing stage's nMOS mirror, N+ active up to about 0.2 um beyond the
       20 um from a substrate tie that LU.b allows. The kit deck's LU.b passes it, because it
       flags a shape only when no part of it is in reach.
     - medium
     - A 0.5 um substrate tie along the top of the mirror's upper row, tied to VSS.
     - ``make tie-reach`` in CI (every part of N+ active), and signoff's DRC
