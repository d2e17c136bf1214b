Design notes
============

Each note is a failure met while the circuit was built, with its cause and the fix now in the
circuit, the benches or the layout. The notes of the first whole circuit come first. Their
figures are from the schematic netlist with the estimated wire loads of that time, through
``signoff sim``, ``signoff run`` or ``make size`` as each note says, unless the note names a
scratch deck. The notes from stability, corners and the drawn core follow under their own heading
and say for each figure whether it is from the schematic or the extracted core.

Output quiescent current off target
-----------------------------------
The first cut ran the output devices at 350 uA in fast mode and 25 uA in slow mode against the
300 uA and 15 uA of the budget (``make size``). The replica stacks had been sized from the ratio
of widths alone, which leaves out the unequal split of the floating branch between the two
control devices. The replicas were resized from the simulated split. They are now 8 um plus
3.6 um (fast mode only) for the pMOS stack and 3.4 um plus 1.5 um for the nMOS stack, and the
report shows 285 uA and 13 uA at typical.

Slow-mode supply current at the top of the input range
------------------------------------------------------
With the follower at VDD - 0.3 V the slow mode drew 70 uA at typical against the 60 uA limit
(``make size MODE=slow``, branch table). Two causes added up. The output nMOS was 0.5 um long,
and its DIBL at a VDS near VDD raised its current above the replica's, so the class-AB loop
settled at twice the quiescent current. The In/2 adders also took their diode current at the
full In. The output nMOS is now 1 um long and the adder diode runs at In/4 with a 1:2 mirror.
The worst slow-mode current is 45.2 uA (row iq_slow).

Summing-stage cascodes in triode in slow mode
---------------------------------------------
In slow mode the output pMOS idles in weak inversion. At ff_hot its VSG is only about 0.45 V,
and GP sits that close to VDD, so the top source and the top cascode share 0.45 V between them.
A mode-selected level shift was tried first, with slow-mode shifts of 0.2, 0.15 and 0.175 V in
scratch AC decks. Each one lost the slow-mode gain at one corner, either the sources at ss_hot
or the cascodes at ff_hot. Three quarters of each output device is now parked in slow mode,
with its gate tied to the rail through a switch, so the active quarter runs at four times the
density and sits about 60 mV further from the rail. The slow-mode shift is 0.25 V, which favours
the source margin at ss_hot, and the cascodes were lengthened to 1 um for output resistance.

Floating current source collapsed
---------------------------------
The left branch first held a pMOS and an nMOS in parallel, gated like the class-AB control. The
nMOS source sits on the mirror diode (LN), which is lower than GN, so the nMOS took the whole
branch, fell into triode and pulled LP down to about 0.5 V. The top-left cascode then saw 2.8 V
and the two branches no longer matched (``make size MODE=slow``, floating source at -69 mV of
margin). The floating source is now a single pMOS at the control pMOS's density with its gate
at VABP, so LP sits near GP.

Open-loop gain changed sign at ff_hot in slow mode
--------------------------------------------------
At ff_hot (3.6 V, 105 C) in slow mode, with the input at mid-supply, the loop bench read a loop
gain of 75 dB at -179 degrees at 1 Hz, rising to -90 degrees by 1 kHz. That is a right-half-plane
pole in the open loop. The closed follower stayed stable and accurate (row function), but the open
loop would latch, and rows gain_slow and pm_slow gave no value at that corner. A scratch deck that
injects a test current into GP with the loop open for AC showed a resistance of about -34 MOhm at
GP and GN at 3.6 V and a positive one at 2.7 V, at any temperature. Turning off impact ionization
in a private copy of the kit's nMOS model made it positive again, so the cause is the substrate
current of the class-AB control nMOS. That device holds GP - GN, about 2.6 V, and its substrate
current leaves GP and grows when GN falls.

Lengthening the control devices at the same density (2 and 4 um) changed nothing, because the
feedback scales with the device's gm/ID, which length at a fixed density hardly moves. In slow mode the control nMOS is now a
narrow, long device (0.5 um by 4 um) at low gm/ID, and the usual 4 um by 1 um device joins it in
fast mode, where the VABN stack would otherwise run out of headroom at ss_cold. In slow mode the
wide device's gate is switched to its source. Its replica in the VABN stack is split the same
way. The scratch deck then reads
+120 MOhm at GP, and the slow-mode gain at ff_hot is 94.6 dB with 87 degrees of margin
(``signoff sim`` of bench loop at ff_hot).

Operating points of the AC benches
----------------------------------
In the gm bench at ss_cold, fast mode, with the common mode at 0.47 V, the operating point failed
under every method and ngspice fell back to a transient operating point that ended with OUT at
VDD. The post step then rejected a loop gain of -153 dB. A scratch loop deck at ss_cold with the
follower at 0.3 V did the same. A 1 TOhm shunt on every node (``rshunt``) let every operating
point converge, and the loop and gm benches now carry it. It is many decades above any node
resistance in the circuit.

One failed figure voided the whole loop bench
---------------------------------------------
The loop post first exited on the first measurement that failed, so the slow-mode sign change at
ff_hot also hid the fast-mode figures at that corner. The post now leaves out only a figure it
can't measure and says why in its log, so signoff reports that row as giving no value and
judges the rest. A negative DC loop gain now also stops the gain reading, not only the phase
margin, because a gain with positive feedback at DC is no open-loop gain.

A floating node failed two offset samples
-----------------------------------------
The first cut of that split parked the wide replica with a pMOS switch in series with its drain.
In power-down VABN is clamped to VSS, where the pMOS switch can't conduct, so the node between
switch and replica floated. Two of the 100 offset samples then failed their power-down operating
point with "timestep too small" (``signoff run``, offset at tt). The wide devices are now parked
at the gate with two nMOS switches, one to VABN and one to the source, so every node has a path
in every mode and in power-down.


Stability, corners and the drawn core
=====================================

Slow mode rang near either rail
-------------------------------
As a follower with the full load, slow mode rang at 15 to 25 MHz with OUT near a rail, and the
benches did not see it. The loop post took the phase margin at the first 0 dB crossing only, the
function bench ran slow mode only at mid-supply with a 20 ns step, and the gm bench held OUT at
mid-supply. With the benches rebuilt, the first circuit failed both rows on its schematic. The loop
bench at ss_cold read a slow-mode margin of -102.5 degrees at a second crossing near 25 MHz
(``signoff sim`` of bench loop), and the function bench at tt with a 1 ns step read 156.4 mV at 0.3
V and 77.6 mV at VDD - 0.3 V in slow mode, so row function_tt read 156.4 mV.

The cause is the inner loop that the cascode Miller capacitors close: OUT, the capacitor, the
cascode source, the cascode, the output gate and the output device. Its loop gain above
gm_c / Cc is gm_c gm_out / (s^2 C_G C_L), two integrators, so it is only damped where the cascode
gm is large against the capacitance. Slow mode divides the cascode gm by ten and doubles Cc, and
near a rail the output device carries the load current at a high gm. The slow-mode capacitors
now go to the output gates GP and GN as plain Miller capacitors, and only the fast-mode pair returns
at the cascode sources. On the schematic the slow-mode margin became 70.2 degrees at ss_cold with
a gain margin of 12.9 dB, and the function bench read 0.07 mV at its worst corner.

Fast-mode gain margin under 10 dB
---------------------------------
With the slow mode fixed, the fast-mode gain margin was 6.7 to 8.0 dB (schematic, worst at ss_cold
with the follower at 0.3 V). The loop gain showed a lightly damped pole pair near 45 to 50 MHz on
the nMOS side, from the same inner loop, and the gain margin followed roughly the cascode gm over
the input gm. This was worked out in a scratch AC run of the whole loop at that corner and common
mode, probing the transfer from the loop break to GP, GN, NP and PP, not in a block-level deck.
Scratch runs of the loop bench on the schematic at all four corners gave the worst margins below:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst fast-mode gain margin
   * - none
     - 6.8 dB
   * - 1 kOhm in series with each cascode capacitor
     - 1.8 dB
   * - 3 kOhm in series with each cascode capacitor
     - -5.3 dB
   * - 180 fF from each output gate to its rail
     - 5.1 dB
   * - top sources at 30 uA
     - 6.0 dB
   * - cascode capacitors 3.4 pF
     - 7.8 dB
   * - output quiescent current 400 uA
     - 7.2 dB
   * - plain Miller capacitors in fast mode too
     - 9.6 dB, but 51 degrees of phase margin
   * - top cascodes 240 um and bottom cascodes 96 um
     - 8.6 dB
   * - the wider cascodes and a 32 uA tail
     - 10.3 dB

The cascodes are now twice as wide and the tail carries 32 uA in place of 40 uA. On the schematic
the worst fast-mode gain margin is 10.3 dB and the lowest unity-gain frequency 6.0 MHz at ss_hot.
The extracted figures are in the README.

Both output devices conducted during wake-up
--------------------------------------------
After EN rose, VABP was set before VCN and VABN, so the control pMOS pulled GN up while the bottom
cascode and the control nMOS could not yet sink, and both output devices conducted. Started from a
converged power-down operating point (next note), OUT dipped by 952, 725, 739 and 1628 mV at tt,
ss_cold, ss_hot and ff_hot, and the supply peaked at 1.95, 1.85, 1.34 and 1.19 mA (schematic,
bench wakeup). VCN was fed from the switch-reference diode, whose 1 uA also charges the gate of the
current switch, so VCN reached half its final value 720 ns after EN at tt against 430 ns for VABP.
VABN was fed from VBPS, which comes up late. VCN now has a small diode of its own, fed 1 uA from
the root, and VABN is fed from the scaled root VBPT. The dip became 98, 140, 72 and 77 mV and the
peak supply current 1.02, 1.41, 0.83 and 0.82 mA at the same corners (schematic), and wake-up
itself fell from 1.11 to 0.96 us at tt. On the extracted core the dip is 167 mV and the peak
934 uA at tt.

Transient benches started from a failed operating point
-------------------------------------------------------
Every transient bench starts in power-down, where many nets touch only off devices. Gmin and source
stepping failed, and ngspice fell back to a transient operating point, which left those nets
wherever the ramp put them. A 1 TOhm shunt on every node (``rshunt``) lets the operating point
converge. It moved the starting state: at tt on the schematic the wake-up time went from 0.86 to
1.11 us and the wake-up dip from 456 to 952 mV on the circuit of that time, which is how the
previous note's fault came to light in full. The shunts draw about 0.2 nA in power-down, against the
50 nA row.

The loop bench read a dead loop
-------------------------------
With the tail at 32 uA, the loop bench read a loop gain of 1e-7 on the schematic at ss_cold in slow
mode at VDD - 0.3 V, and at tt in fast mode at VDD - 0.3 V. Its operating point had fallen back to a
transient one, and there the 1 GH inductor that broke the loop held it open. The loop is now broken
by 1 MOhm and 1 F, which close it for DC in any kind of operating point, the nodes start at the
common mode, and the separate ``op`` that repeated the AC run's own operating point is gone.

Offset samples stopped on the time step
---------------------------------------
On the schematic, mismatch sample 63 at tt stopped with "timestep too small" on OUT 354 ns after
EN, and a tenfold abstol let it through. On the extracted core six of the 100 samples stopped the
same way, 320 to 340 ns after EN, with that abstol. A 5 ns largest step let all six through but
doubled the run time, and breakpoints every few nanoseconds over the wake-up made each sample
eight times slower. Offset is a DC figure, so the offset bench no longer wakes the macro from
power-down. An operating point taken directly at full supply fell back to ngspice's transient one
for 15 of the 100 samples when enabled, and a DC sweep of EN or of the supply from zero still for
4 and 10 of them. The bench now ramps the supply over 2 us with EN high, from every node at ground
(``uic``, no operating point at all), and reads each mode 10 us later. All 100 samples complete,
with neither fallback nor time-step failure, and the offsets of the failing samples agree with
their earlier values within 3 uV. After a later change that removed two unused Metal4 pads from the
top level, two samples stopped again at the end of the ramp with a 20 ns largest step. The bench now
steps at 10 ns at most, which carries all 100 samples through with the same 3-sigma figures, at
about 1.5 times the run time.

The function bench was too slow on the extracted core
-----------------------------------------------------
The extraction carries 348 transistor fingers and 647 wiring capacitors against the schematic's 97
transistors. As soon as the core first extracted, the loop bench (an AC run) took 35 s at tt against
13 s on the schematic, and the function bench with a 1 ns step over its whole record took 10
minutes a corner. A 20 ns step
with 1 ns only over the judging windows hid the old slow-mode ringing entirely (0.04 mV at tt on
the first circuit). A 4 ns step, a fifteenth of the 66 ns ringing period, with 1 ns over each
judging window, still reads 153.4 mV on the first circuit, and the conversions were shortened to
10 us in slow mode and 3 us in fast mode after the slowest slow-mode settling measured (8 us at
ss_cold from 0.3 V). The bench takes about 7 minutes a corner on the extracted core.

Slow-mode class-AB minimum current
----------------------------------
This one is still open. With the narrow control nMOS, the class-AB loop no longer holds a minimum
current in slow mode. When the follower sits at VDD - 0.3 V and the output sources its full load
current, the output nMOS turns off and GN falls until the output-side bottom cascode leaves
saturation (``make size MODE=slow``, OUT high, -52 mV at ss_hot and -92 mV at ff_hot on the first
circuit, and -89 mV and -121 mV with today's wider cascodes). Two attempts gave the wide control
nMOS a gate bias of its own in slow mode, from a replica of it stacked on the output-nMOS replica,
so that it idles at a small current and takes over when GN falls. With an idle current of 0.2 uA the
cascode kept 97 mV at ff_hot, and with 0.05 uA it kept 49 mV at ff_hot and 89 mV at ss_hot, but in
both the slow-mode loop gain at ff_hot and mid-supply turned to positive feedback at DC again (-178
degrees at 1 Hz), because the wide device's substrate current returns even at that current. Both
were taken out. The rows that this could touch (function, swing and gain) are met at every corner,
and the slow mode crosses over from sourcing to sinking with a dead band. A clamp from VDD into GN,
gated from a replica stack at the minimum current, would keep its substrate current out of GP
because its drain is the supply; it has not been tried.

Quiescent current under mismatch
--------------------------------
The class-AB quiescent current rests on the matching of the replica stacks with the output and
control devices. The offset bench prints each sample's supply current. Over its 100 samples at tt
on the extracted core, the fast-mode current is 413.8 uA on average with a 3-sigma spread of
59.6 uA (14.4 %), and the slow-mode current 38.8 uA with 4.8 uA (12.3 %). Even at 3 sigma both
stay well inside the 700 uA and 60 uA rows, which are judged without mismatch.

Input gm deviation, one attempt
-------------------------------
The stretch rows gm_flat_fast and gm_flat_slow miss because the n pair gives more gm than the p pair
at the same full tail current, at gm/ID near 30 against 24 (``make size MODE=slow``). One attempt
narrowed the n pair to move it towards moderate inversion, in scratch runs of the gm bench on the
schematic at all four corners. At 45 um a side the worst deviation fell from 14.7 to 12.4 % in fast
mode and from 19.6 to 16.2 % in slow mode, still above 10 %, and the n pair's share of the offset
would grow by about 40 %, which the 6 mV slow-mode row can't spare. At 30 um the fast-mode
crossing at ss_hot fell to 5.3 MHz. The n pair stays at 90 um.

Crossed corners
---------------
``make crossed`` runs the loop, wakeup, swing and function benches on the extracted core at six
corners that the locked ones don't cover: ff at 2.7 V and 105 C, ss at 2.7 V and -40 C with the
fast passives, ff at 3.6 V and 105 C with the slow passives, sf and fs at 2.7 V and -40 C, and ss
at 3.6 V and 105 C. The first run found one failure. The swing bench read 569 and 595 mV for the
slow-mode output low at the two 3.6 V, 105 C corners with the slow passives, because the
slow-mode output slews at about 0.2 V/us there and had not reached the rail when the bench read
it, 18 us after the input flipped. It was a bench fault, not a headroom one. The slow-mode low
phase now gets 28 us, and the second run met every row's limit at every crossed corner: the
slow-mode output low came to 12.6 and 14.9 mV, the worst fast-mode gain margin 10.3 dB (ss with
the fast passives), the worst wake-up 1.13 us and the worst follower error 0.55 mV.

Layout rules met while drawing
------------------------------
The first cuts of the blocks failed the kit's latch-up rule LU.a (p+ active more than 20 um from a
well tie) in the summing stage, NW.e1 (0.62 um of NWell around a tie under thick oxide) in the
output stage, and NBL.b at a step of the summing stage's VDD well. Each block now has tie rows
within 20 um of every device, wider wells around the ties, and the well step set back from the
end of the tie row.

The summing stage's nMOS mirror needs a substrate tie of its own for LU.b (any part of N+ active
in PWell at most 20 um from a substrate tie). Its two rows stand on the VSS rail's tie, and without
another tie a band about 0.4 um high near y = 23.7 um, across the whole upper row, lies up to about
0.2 um beyond 20 um from the nearest tie, the rail's below it or the input block's above it. The
kit deck's LU.b flags an N+ active shape only when no part of it is in reach, and the lower part
of each of the upper row's shapes is, so the deck passes that layout. A 0.5 um tie runs along the
top of the upper row, tied to VSS through the two Metal3 drops that cross it. ``make tie-reach``
(``layout/tie_reach.py``), which CI runs, judges every part of N+ active against a 20 um disc
round each tie: it finds six parts out of reach when the layout is drawn without the mirror's tie,
and none in the layout as drawn. With the tie, the loop bench on the extracted core at tt
(``signoff sim signoff/meerkat.toml loop --corner tt``) gives pm_slow 69.5 deg, as before, and
pm_fast 68.7 deg.

Drawing the degeneration resistors and the split compensation pairs met two more rules.
Two 2 um rppd side by side need 1 um between their bodies, because their SalBlock keeps 0.42 um
(Sal.b). The kit's cmim sets its top plate 0.09 to 0.45 um inside the MIM depending on the
length, so the gap in each capacitor column is taken from the facing plates of the variants
actually drawn. Taking the smallest inset for the whole array moved the CCP route up by 0.2 um,
into the Metal4 space (M4.b) of the summing stage's VBPS leg. The input mirror's XM6 failed LVS
at first. Its second finger ended past the VSS tie row, and the floating source showed up as a
fourth device on SWD.

The model and its bench
=======================

The figures here are from the model bench on the extracted core (``signoff sim signoff/meerkat.toml
model``) and, where the fit was changed, from the same bench's saved raw files refitted in a
scratch script. Settling is the 0.1 % settling of a 10 mV fast-mode follower step into 20 pF and
10 kOhm, from the start of the input's edge, measured on OUT's move less the input's move.

The fast-mode tail comes from VCN
---------------------------------
The core settles in 172 ns at tt, though it is inside 100 uV after 72 ns. The rest is a tail of
-26 uV at 100 ns, -14 uV at 150 ns and -6.5 uV at 200 ns, a time constant near 60 ns, so a
pole-zero doublet near 2.3 MHz. It was traced on the schematic at tt by holding each bias node with
100 pF in turn: only VCN, the bottom-cascode gate bias, removed the tail (-14.6 uV at 160 ns became
+0.4 uV, settling went from 181 to 125 ns). VCN sits behind about 212 kOhm (1/gm of its diode XMD1
and the rppd string XRCN1, XRCN0) with about 0.28 pF of gate capacitance of the bottom cascodes
XM6 and XM7 and of XMD2. During a step the summing nodes PP and PM kick VCN through the cascodes'
gate capacitance, and VCN relaxes with that RC. PP follows VCN and drags the 2.8 pF cascode Miller
capacitor on CCN with it, and the loop nulls that current only with an input error of i / gm. VCN
has no effect at DC, so the zero sits next to the pole. A second, smaller tail of about 1 uV comes
the same way through VCP and NP, with a time constant near 200 ns.

A damper on VCN was tried and left out
--------------------------------------
A series RC from VCN to VSS (1 pF cap_cmim through a 126 um rppd, about 70 kOhm) shortens the
tail. On the schematic at tt the settling went from 181 to 135 ns and at ss_hot from 229 to
168 ns. A bare 0.5 pF capacitor gave 120 and 159 ns but cost 1.7 dB of fast-mode gain margin, the
RC only 0.4 dB. The RC was drawn over the bottom cascodes and the core stayed DRC- and LVS-clean
at the same size, and on that extracted core the tt loop read 8.62 MHz, 72.5 degrees and
11.5 dB. The wakeup bench at ss_cold showed the cost. The new capacitor charges from VCN's 2 uA
feed, so VCN settled in 2.27 us instead of 0.80 us and the dip of OUT after EN grew from 186 to
366 mV, though wake_fast improved from 1.08 to 0.89 us. The macro wakes for every conversion and
an ADC input sees that dip (R21), so the damper was not made. It shrinks the doublet rather than
removing it, and a damper that wakes with VCN would need a precharge path of its own.

A two-pole model could not follow it
------------------------------------
Without the doublet the model settled in 99 ns at tt against the core's 172 ns (42 %), and in
113 ns at ss_hot against 243 ns (53 %). This is the run in which the model bench was first seen to
fail: the model's doublet was set to zero spacing in a scratch copy of the bench.

The first fit missed at ss_hot
------------------------------
The first fit had a dominant pole, the doublet and two real poles above the crossing, over the
sweep up to twice the crossing. It left 0.12 to 0.18 degrees rms of phase error, a third of the
doublet's own phase bump of about 0.5 degrees, because two real poles can't follow the pole pair
near 45 to 60 MHz that sets the fast-mode gain margin. The doublet came out wrong, and the model
settled within 2.3 % of the core at tt but 17.4 % faster at ss_hot, and row model_settle failed.
With a pole pair, a pole with its zero and the doublet, the fit leaves 0.005 to 0.011 degrees rms,
and the errors became 3.5 % (tt), 2.2 % (ss_cold), 10.5 % (ss_hot) and 4.1 % (ff_hot). At ss_hot
the open-loop data alone, turned into a step response by an inverse transform of 1 / (1 + T),
give 223 ns against the transient's 243 ns, so part of the remaining gap is outside the
mid-supply loop gain that the model is fitted to (the follower's 10 mV common-mode step).

The fitted load pole moved too far with the load
------------------------------------------------
When the lower fitted real pole (12 to 22 MHz) was taken as the load pole and the output
transconductance derived from it, the model settled in 401 to 599 ns at 100 pF against the core's
183 to 250 ns. The open-loop output conductance that the bench measures, with the load taken out,
is 18 to 22 mS, which puts the load pole at 144 to 173 MHz with 20 pF. The model now takes gmo
from that measurement, so its load pole is gmo over the testbench's load, and the fit keeps that
pole fixed. At 100 pF the model now settles 13 to 39 % faster than the core, worst at ss_cold,
where the core goes from 80 ns at 20 pF to 186 ns at 100 pF and the model from 79 to 114 ns. The
pole pair above the crossing moves with the load in the core, and the model's does not. The row
is at 20 pF, and the 100 pF figure is only printed.

Slow-mode slew of the model
---------------------------
The first model slewed at 73 % of its slew-rate parameter in slow mode, because OUT follows the
dominant node scaled by the output stage's gain into the rated load, 0.73 at 0.27 mS and 10 kOhm.
The input limit now sets the dominant node's slope to the slew rate over that gain.

The long record needed a shunt
------------------------------
The model alone stopped on "timestep too small" at 10 ps in the long record's first run. With the
1 TOhm shunt of the other benches (rshunt) every run completes.

Datasheet benches
=================

Each datasheet bench was broken once in a scratch copy before its figures were used. One of them
passed when it should not have: with MODE held high, the first kick bench exited normally and
printed a kick of 0.01 mV, because it timed its window from the drive's schedule rather than from
MODE itself. It now times the change from the measured MODE crossings, so a missing edge stops the
run. The noise bench was also checked for the rppd resistors, which .noise can leave silent: on the
extracted core at tt every rppd piece contributes thermal and 1/f noise, 15 to 24 nV rms each
from 100 Hz to 100 kHz against 11.4 uV in all, so they are negligible here.

Revision B
==========

Revision B takes the signed-off core through the changes below, one at a time. Unless a note
says otherwise, the figures are from the schematic, run through ``signoff sim ... --schematic``
on a scratch copy of the tree with the change in place, and the "before" figure is the same
bench on the tree just before it. The extracted figures of the finished core are in the README
and the datasheet.

Benches that see the review's findings
--------------------------------------
Before any circuit change the benches were extended so that each finding of the review of the
signed-off core shows as a figure, and each was run on the signed-off core as drawn and extracted
(``signoff sim`` of the named bench at every corner):

.. list-table::
   :header-rows: 1

   * - Finding
     - Bench and figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - F1
     - wakeup, drift_mv after 1.5 us (node)
     - 3.65 (VCP)
     - 296.3 (VABN)
     - 6.78 (VCP)
     - 1.79 (VCP)
   * - F6
     - steps, rebound_fall_fast_mv
     - 137.3
     - 52.8
     - 96.6
     - 105.3
   * - F7
     - pulses, re-wake dip in mV (clean wake-up)
     - 156 (167)
     - 454 (186)
     - 158 (163)
     - 133 (145)
   * - F7
     - pulses, re-wake peak supply in uA (clean wake-up)
     - 1381 (934)
     - 1747 (1223)
     - 1102 (747)
     - 975 (631)
   * - F2
     - noise, two largest contributors at 1 kHz, fast mode
     - XM8/XM9 78.4 %
     - n pair 58.8 %
     - XM8/XM9 79 %
     - XM8/XM9 79 %

The wakeup bench's record now runs 40 us after EN, with the step held to 5 ns over the first 3 us,
and it prints the largest drift of VABP, VABN, VCP and VCN after 1.5 us and the spread of every
bias net over the last 10 us. The 300 ns on, 50 ns off train of the review read the same as a
clean wake-up, because a 300 ns pulse from power-down leaves the bias nodes near their rails. A
sweep of the first pulse at ss_cold gave dips of 186 mV up to 400 ns and 374 to 452 mV from 600 ns
to 2 us, so the pulses bench also runs a settled re-wake (EN high for 4 us, low for 50 ns, high
again), which is the case that the review saw. The rejection bench already printed PSRR from VSS,
and the datasheet now gives it. ``make size`` prints the VSD of both input pairs at the ends of the
input range at ss_cold and ff_hot; on the signed-off core at ff_hot the p pair had 0.165 to
0.183 V with the input at 0 V in fast mode and 0.095 to 0.117 V in slow mode, where it was already
in triode.

Each new bench was broken once in a scratch copy. The steps bench with its fall moved past the
end of the record stopped in its post step ("the input should rise once and then fall once"), and
with a 10 ns largest step it stopped on its own step check. The pulses bench with the second rise
moved out of the record and with an extra EN pulse before the clean wake-up stopped with an
ngspice error and with its own message. The wakeup bench with its step marker moved to 20 us
stopped on "the step exceeds 5 ns over the wake-up", and with a bias node renamed it stopped on
the missing vector. The noise post step stopped on a run without the one-point summary ("the plot
holds no device contributions") and on a copy with XM9's gate moved to another net ("matches no
schematic device"). The sizing report stopped on an unknown device in its list of pairs.

Class-AB switches as transmission gates
---------------------------------------
The nMOS switches that pass VABN to ABNCTRL (XMB6, meerkat_bias) and to VABNF (XM13,
meerkat_output) in fast mode have their gates at VDD and their bodies at VSS, so at 2.7 V and
-40 C they sit below threshold with VABN at 1.5 to 1.9 V. VABN then crept towards its final value
for about 10 us after EN, and the output stage ran below its quiescent current through a
conversion. Each switch now has a pMOS beside it with its gate at MODEB (XMB8, XM15). The wakeup
bench at ss_cold gave settle_vabn_ns = 9667 before and 848 after, with wake_fast_us 1.178 and
1.175.

Switch mirror ratio
-------------------
Most of the gm deviation came from the n-only range, where the n pair gave 1.21 to 1.39 times
the p pair's gm at the same tail current. The switch mirror now gives the n pair 0.8 of the
switched current (XM4 40 um, XM5 32 um, XM6 16 um, all 8 um fingers), which the layout can draw
as whole fingers. The gm bench, worst corner of each mode:

.. list-table::
   :header-rows: 1

   * - Switch mirror ratio
     - gm_dev_fast_pct
     - gm_dev_slow_pct
   * - 1.0 (the signed-off core)
     - 14.5 (ff_hot)
     - 19.0 (ff_hot)
   * - 0.76
     - 9.0 (ss_cold)
     - 6.4 (ss_cold)
   * - 0.78
     - 8.4 (ss_cold)
     - 7.6 (ff_hot)
   * - 0.80
     - 8.2 (ff_hot)
     - 8.8 (ff_hot)

What is left is the hump at the hand-over, where both pairs conduct, and the slope of the n-only
range in slow mode, where the switch mirror's output resistance lets the n tail grow with the
common mode. The latter is why the switch mirror stays at 2 um (next note but three).

Flicker noise of the bottom mirror and the top sources
------------------------------------------------------
At tt in fast mode the input noise at 1 kHz was 117.0 nV/rtHz, 78 % of the power from the bottom
mirror XM8/XM9 of meerkat_summing, 13 % from the p pair and 9 % from the top sources (noise bench
with the contributions summed by device). Rppd degeneration under the mirror does most of the
work, but its drop raises PP unless the mirror gives up the same drop, and P3 of the design
review leaves PP only about 37 mV to rise at ff_hot with the input at 0 V (PP 0.336 V against a
p pair VSG of 0.503 V less 4 UT). The mirror devices are now 240 um by 1 um, near weak inversion,
with 4.2 kOhm of rppd under each (0.17 V at 40 uA), and the fast-mode VCN shift is 30 mV larger.
The top sources and their VBPS diode carry about 70 mV of degeneration each.

.. list-table::
   :header-rows: 1

   * - Step
     - Fast, 1 kHz
     - Fast, 100 kHz
     - Slow, 1 kHz
     - Slow, 100 kHz
   * - before
     - 117.0
     - 22.3
     - 156.8
     - 55.5
   * - mirror degenerated, 240 um by 1 um
     - 62.8
     - 17.6
     - 123.3
     - 53.9
   * - top sources degenerated as well
     - 55.0
     - 16.5
     - 120.9
     - 54.6
   * - 21 kOhm more under the mirror in slow mode
     - 54.8
     - 16.4
     - 74.1
     - 46.1

Figures in nV/rtHz at tt. The first attempt at the top sources left their VBPS diode
undegenerated, so the sources ran at 13 uA against 23 uA at ff_hot and the supply current rose
by 250 uA; the diode now has its own rppd in the same ratio. With the changes, at ff_hot in fast
mode with the input at 0 V, PP is 0.367 V and the p pair's VSG 0.503 V, so its VSD is 0.136 V,
4.2 UT. The mirror keeps 57 mV above its VDSsat at ff_hot with the follower at mid-supply, and
the p pair now gives most of the fast-mode noise at 1 kHz (57 % at tt).

Drawn and extracted with the VCP and adder changes below, slow mode still read 124.0 nV/rtHz at
1 kHz at tt against its 120 nV/rtHz target, with the mirror at 70 % of the power, because at a
tenth of the current the same resistor gives little degeneration (gm R near 0.4). The mirror's
sources now reach VSS through a second rppd of 21 kOhm each (XRM10, XRM11), which an nMOS switch at
MODE shorts in fast mode (XMS8, XMS9). In slow mode that gives 0.11 V of drop at 4.3 uA, the mirror
keeps 33 to 37 mV above its VDSsat at ff_hot (``make size MODE=slow``), and the slow-mode gain
rose from 86.1 to 90.2 dB at its worst corner (bench loop, schematic).

VCN leg eight times stronger in fast mode
-----------------------------------------
The 10 mV step settled to 0.1 % in 181.7 ns at tt, with a tail from VCN behind about 212 kOhm.
Fast mode now adds 14 uA to the VCN leg from its own feed diode (XMD5, gated through XMD6 and
XMD7), with the diode XMD1 eight times wider and an eighth of the shift resistance, so VCN still
rises ahead of VABP after EN and slow mode draws nothing more. Settling at tt went to 133.5 ns.

VCP leg eight times stronger in fast mode
-----------------------------------------
After the changes above the wakeup bench found VCP the last node to settle, 1.38 to 1.69 us after
EN, against the 1.5 us that every bias node must meet. VCP sits behind its diode and 150 kOhm of
rppd with the gates of both top cascodes on it, about 385 ns of time constant. Its leg gets the
same treatment as VCN's, 14 uA more in fast mode from the root through a gated mirror (XMR5 to
XMR7), a diode eight times wider and an eighth of the resistance. VCP then settled in 0.60 to 0.88
us at the four corners, and wake_fast_us fell from 1.03 to 0.78 at tt.

Adders at 1 um with their diode at In/2
---------------------------------------
With VCN and VCP fast, the settling at ss_hot was still 306 ns against 98 ns at tt. The error
was a tail of 28 uV at 350 ns. At ss_hot the follower at mid-supply sits in the hand-over, so a
10 mV step moves the tail's split between the pairs, and the switch-mirror and adder nodes, which
carry only part of In there, settle slowly. Holding SWD with 100 pF in a scratch copy gave
114 ns, and holding VBPA 155 ns. Shortening the switch mirror alone to 1 um gave 297 ns, and
shortening the adders too 172 ns, but the 1 um switch mirror raised the slow-mode gm deviation
to 15.0 % at ff_hot through its lower output resistance. The switch mirror is back at 2 um, and
the adder diode XM9 and the adders XM10 and XM11 are 40 um by 1 um, with XM6 feeding the diode
In/2 instead of In/4. Settling came to 98, 86, 148 and 105 ns at tt, ss_cold, ss_hot and ff_hot,
the gm deviation to 8.3 % fast and 8.8 % slow at its worst, and the supply current rises by about
5 uA in fast mode at the top of the range.

Compensation returned towards VSS
---------------------------------
The cascode capacitors were split equally between CCP (NP, which follows VDD) and CCN (PP, which
follows VSS), so above the dominant pole OUT followed half of any ripple on VDD, and PSRR from
VDD at 100 kHz was the loop gain plus 6 dB. Moving capacitance to CCN raises it by the ratio, but
the gain margin falls with the input near VDD, where the n pair drives the top cascodes alone and
the NP side loses its damping. Slow mode has plain Miller capacitors at GP and GN, and with both
on GN it lost its margin near VDD entirely, where GN falls away from GP when the output sources
the load (the slow-mode minimum-current note). The attempts, fast-mode share on the VDD side x,
the slow pair as given:

.. list-table::
   :header-rows: 1

   * - Attempt
     - PSRR VDD 100 kHz fast / slow (dB, tt)
     - Worst gain margin fast / slow (dB)
   * - x = 0.5, slow 0.5 (before)
     - 44.3 / 21.6
     - 12.4 / 16.0
   * - x = 0, slow pair on GN only
     - 68.9 / 55.5
     - 7.0 / -16.6 (slow unstable near VDD)
   * - x = 0.05, slow 0.25
     - 60.5 / 31.5
     - 6.6 / 14.2
   * - x = 0.1, slow 0.25
     - 56.4 / 30.3
     - 8.3 / 14.6
   * - x = 0.25, slow 0.25
     - 49.9 / 27.4
     - 10.2 / 16.1

The gain-margin figures are with the noise and VCN changes in place, which cost about 1.5 dB at
x = 0.1. Drawn and extracted, x = 0.25 gave a fast-mode gain margin of 9.0 dB at ss_cold and
9.5 dB at tt (bench loop on the extracted core), so the core now has x = 0.375 (2.1 pF at CCP,
3.5 pF at CCN) with the slow pair at 0.25. That gave 10.1 to 11.7 dB over the corners, and PSRR
from VDD at 100 kHz of 46.6 dB in fast mode and 25.2 dB in slow mode at tt, with 42.8 and 18.6 dB
from VSS (extracted, scratch copy, ``signoff sim`` of benches loop and rejection). The targets of
60 dB in fast mode and 40 dB in slow mode are not met after the three recorded attempts above.
The datasheet gives the figures of the finished core. A scratch copy with VCP held to VSS by 1 uF, at the equal split,
gave 53.8 dB, so NP following VDD through VCP is part of the path, but holding VCP at 100 kHz
behind its 20 kOhm would take well over 80 pF.

The unequal split has a cost at wake-up. CCN rises from its VSS clamp and CCP falls from its VDD
clamp by about the same 0.3 V, which cancelled with equal capacitors. With three quarters on CCN
the output's excursion after EN at ss_cold is 341 mV against 158 mV with the equal split and the
other changes in place, with about the same peak supply current (1.50 and 1.46 mA, wk scratch
bench, a copy of the wakeup bench that saves GP, GN, NP and PP). Taking out the CCN clamp
changed nothing. At x = 0.375 the extracted core gives 248 mV at ss_cold. The macro still wakes
inside 1 us.

Slow-mode class-AB minimum current: the supply-side clamp
---------------------------------------------------------
The open note above proposed a clamp from VDD into GN. It was tried as an nMOS with its drain at
VDD, its source at GN and its gate at VABN in slow mode (VSS in fast mode, through a transmission
gate), so it conducts when GN falls below the control nMOS's level. At 0.5 um by 4 um the bottom
cascode's margin with OUT high in slow mode went from -89 to +17 mV at ss_hot and from -121 to
-39 mV at ff_hot (``make size MODE=slow``), and at 4 um by 4 um to positive margins at both, but
the clamp conducts at rest too, as a source follower onto GN. With the small clamp the slow-mode
gain at ff_hot and mid-supply fell from 92.9 to 25.5 dB (bench loop), and with the large one the
slow-mode supply current at the top of the range rose from 42 to 64 uA. It was taken out, and the
note stays open.

Ringing at the start of a falling full-range step
-------------------------------------------------
A follower step from VDD - 0.3 V to 0.3 V in fast mode rebounds by 185, 61, 109 and 206 mV at tt,
ss_cold, ss_hot and ff_hot on the schematic of the signed-off core, and by 106 mV at ff_hot on its
extraction, while rising steps move back by under 1 mV. The device currents (scratch deck on the
schematic at ff_hot, largest step 0.5 ns) give the cause. When INP falls by 3 V in 10 ns, the
p pair's tail node PT must follow it down by 0.85 V (ss_cold) to 2.36 V (ff_hot). The charge on
the gate of the input device that is off (gate at INN, source and well at PT) leaves through the
one that is on, 354 uA at the peak against a 34 uA tail, and most of it lands in the cascode
capacitor at PP. PP rises from 0.32 to 0.9 V, and the bottom cascode XM7 carries nothing for
38 ns. GN overshoots and OUT falls at about 35 V/us, which pulls NP down through the other
cascode capacitor and cuts off the top cascode XM3 as well. GP sags, both output devices carry
1.8 to 2.0 mA, and with both output-side cascodes switching off in turn the inner loops have no
damping and ring at 31 to 40 MHz. A rising step is clean because the slewing cascodes then carry
the top-source current plus half the tail, about 41 uA, against 7 uA when falling.

Three fixes were tried on the schematic. nMOS diodes from PP and PM to VSS (80 um by 0.5 um) held
the rebound to 97 mV at ff_hot, but their leakage at rest took the slow-mode gain at ff_hot from
102 to 71 dB. All the cascode capacitance at PP cut the falling rebound to 10 to 83 mV but made
rising steps ring (up to 271 mV) and left 6 to 7 dB of gain margin. Top sources at about 40 uA
moved the class-AB point and made ff_hot worse (265 mV). None is in the circuit, and the datasheet
gives the rebound in both directions at every corner (bench steps). The lever left is the gate
charge of the off input device landing on PT. On the finished core the falling step rebounds by
94, 33, 65 and 54 mV at tt, ss_cold, ss_hot and ff_hot (datasheet runs, extracted), against 137,
53, 97 and 105 mV on the signed-off core; the clamp on PT and the compensation split both act on
this path.

Wake-up soon after power-down
-----------------------------
With EN high long enough for the macro to settle, then low for 50 ns and high again, the
extracted signed-off core at ss_cold moved OUT by 451 mV with a supply peak of 1.75 mA, against
185 mV and 1.23 mA for a first wake-up. Starting from power-down, a 300 ns pulse and a 50 ns gap
give a clean wake-up, because the bias nodes never leave their rails. The cause is in the input
stage, not in the order of the bias nodes (VCN and VABN still came up ahead of VABP and VBPS).
The tail node PT and the mirror gates LN and SWD had no power-down clamp and kept their enabled
levels (PT 1.99 V, LN 0.67 V, SWD 0.61 V at ss_cold), losing only 20 to 40 mV a decade of time.
At the next wake-up the input stage conducted as soon as the tail came on, about 200 ns before the
top sources and the adders, so both output-side cascodes carried nothing, GP and GN were held
only by the class-AB control, and both output devices reached 1.2 to 1.3 mA. No off time from
50 ns to 20 us gave a clean wake-up at any corner. Resetting PT, LN and SWD in a scratch deck
while EN was low brought it back, and nMOS clamps from the three nodes to VSS at ENB (XM12 and
XM13 of meerkat_input, XM10 of meerkat_summing) keep a re-wake after 10 ns to 20 us within 7 % of
a first wake-up's dip and 3 % of its peak supply at every corner (schematic of the signed-off
core with the clamps), at no cost to the loop, the quiescent current or the rebound above. Note
that the wakeup bench's first wake-up starts with PT at 0 V only through the 1 TOhm shunts.
Without them the power-down operating point at ss_cold leaves PT at 1.48 V, so before the clamps
most wake-ups in use looked like this case. On the finished core the settled re-wake moves OUT by
121, 168, 113 and 92 mV at tt, ss_cold, ss_hot and ff_hot, against 196, 223, 178 and 167 mV for a
first wake-up, and its supply peak is within 12 % of a first wake-up's (datasheet runs, bench
pulses, extracted).

The model missed the extracted core at ss_hot
---------------------------------------------
The first sign-off run of the redrawn core failed row model_settle at ss_hot by 37.4 %: the core
settled in 96 ns and the model, fitted to the core's open-loop response, in 132 ns. A step response
computed from that open-loop response alone gave 148 ns, with a tail of +18 uV at 100 to 120 ns,
so the model was following the loop gain faithfully, and the follower's own step, which also
moves the common mode, happened to cancel much of the tail. The schematic's loop gain had no such
tail (118 ns). Holding each bias net of the extracted netlist with 100 pF in turn, in a scratch
configuration at ss_hot, found the node: VCP, which removed the tail (89 ns), while VCN, VABP,
VABN, VBPS, VBPT, VBPA, SWD and LN did not. VCP sits behind about 22 kOhm, and the top cascodes'
gates and the extracted wiring couple NP and OUT into it. A capacitor from VCP to VDD of 1, 2 and
5 pF gave 91, 91 and 90 ns, and 2 pF also moved the loop-derived settling at tt from 108 to 80 ns
and the worst fast-mode gain margin from 10.1 to 11.2 dB. VCP now has 2 pF of pMOS gate to VDD
(XM11 of meerkat_summing), which adds about 130 ns to VCP's fall after EN in fast mode; VCP still
settles within 0.6 to 0.83 us (schematic).

The model row on the finished core
----------------------------------
With the VCP capacitor, the tail is gone and the core settles its 10 mV step in 84, 114, 101 and
84 ns at tt, ss_cold, ss_hot and ff_hot (model bench, extracted). At these times the 0.1 % band is
crossed where the residue is a few microvolts, and row model_settle became fragile: the model
settled in 91, 139, 94 and 95 ns, 21.4 % off at ss_cold, and in the run before the slow-mode
degeneration, whose switches barely touch fast mode, 40.5 % off at ff_hot (67 against 94 ns).
Three attempts are recorded.

#. The first run of the redrawn core missed by 37.4 % at ss_hot. The cause was the VCP tail of
   the previous note, and the capacitor fixed ss_hot (6.6 %).
#. The second run missed at ff_hot and ss_cold, 40.5 and 22.0 %. A step computed from the
   open-loop response alone (an inverse transform of T / (1 + T), in a scratch script) reproduces
   the model within 1 ns at every corner, so the model follows its fit. The same transform with
   the follower's equivalent loop gain H / (1 - H), from an AC run of the closed follower, in
   place of T above a hundredth of the crossing gives 84, 115, 101 and 67 ns, within 2 ns of the
   transient at every corner. The difference is the common-mode path: the loop bench breaks the loop at INN with
   INP held, so its loop gain carries half of the input stage's common-mode gain with the wrong
   sign for a follower, whose inputs move together. Near the hand-over that path has its own slow
   part, a few uV in a 10 mV step.
#. Fitting, in a scratch script, a loop gain that takes the follower's equivalent loop gain
   H / (1 - H) above a hundredth of the crossing, with fit spans of 2, 4 and 8 times the crossing,
   gave errors of 1 to 7 % at three corners but 29 %, 23 % and 21 % at the fourth, a different
   corner for each span. The model's poles above the crossing do not follow the response to the
   0.01 % level that the 0.1 % time needs here, and the fit is not changed.

The row stays in ``signoff/pending`` with the figures of the last run. In the same run the model
settles the 1.5 V steps within 2.1 to 16.2 % of the core and the 100 pF step within 0.7 to 17.4 %.

Slow-mode margin through the tail's hand-over
---------------------------------------------
The loop bench took the follower at 0.3 V, VDD/2 and VDD - 0.3 V only. Stepped every 0.025 VDD
from 0.45 to 0.85 VDD as well, the extracted core gave a slow-mode margin of 54.4 deg at tt
(0.55 VDD) and 52.9 deg at ff_hot (0.625 VDD) (``signoff sim`` of bench loop), and on the crossed
corners (the loop bench of ``make crossed``) 46.2 deg with fast devices at 3.6 V and -40 C
(0.575 VDD), 48.6 deg with typical devices there, and 53.9 and 54.7 deg with typical and slow
devices at 3.6 V and 105 C. A 10 mV follower step at 0.575 VDD with fast devices at 3.6 V and
-40 C overshot by 21 % (scratch transient on the extracted netlist). Fast mode kept 62.7 deg.
That run of the new bench on the core before the fix was its failure on purpose, and its post's
test fails when the post reads only the three old common modes (tried once by hand).

The cause was found on the schematic with scratch AC decks at that corner. Driving the two inputs
in antiphase gave the same margin within 0.4 deg, so the common-mode path through the tail is not
it. With the AC drive on one pair's gates at a time, the n pair's share at 0.575 VDD was 37 dB
under the p pair's, and the p pair's own path lagged 25 deg more at 0.7 MHz, the crossing, than
at mid-supply. With the load returned to the common mode, so that OUT carries no load current, the
margin was 65.7 deg at every common mode, and at mid-supply with the load returned to 0.4 VDD,
so that OUT sources 36 uA, it fell to 45.5 deg. The p pair lands its whole signal on GN. While OUT
sources the load, the output nMOS idles near its class-AB minimum and the signal has to reach the
output pMOS through GP, and in slow mode the only path from GN to GP is the narrow control nMOS
(0.5 um by 4 um, sized against its substrate current), which puts a pole-zero pair near the
slow-mode crossing. The hand-over only marks the top of the range where the p pair still carries
the signal, which is why the dip sat just below it.

The attempts, worst slow-mode margin of the schematic over 0.3 V, VDD - 0.3 V and the hand-over
sweep, at the six corners with the least margin (tt, ff_hot and the four 3.6 V crossings), and
the fast-mode margin of the one kept over all thirteen supply and temperature corners:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst slow-mode margin
   * - none
     - 44.6 deg
   * - control nMOS 1.5 um by 4 um in slow mode
     - 62.6 deg, but the slow-mode DC loop gain turned negative at ff_hot and at 3.6 V and 105 C
   * - slow pair 2.8 pF on each gate
     - 44.3 deg
   * - 1, 1.5 and 2 pF added from GN to GP
     - 54.5, 58.2 and 61.3 deg
   * - CNSLOW 2.1 pF and 2.1 pF from GN to GP, in the same area
     - 63.7 deg
   * - CNSLOW 1.4 pF and 2.5 pF from GN to GP, as drawn
     - 66.4 deg, fast mode 62.8 deg

The core now has the 2.5 pF capacitor (XC4 of meerkat_comp). It stands at the foot of the left
column of the capacitor array, under CNSLOW, which sits on its own track, and its bottom plate is
a Metal5 island on GP, 0.6 um off the OUT sheet, fed by Metal4 from the output stage's GP strip.
The core keeps its size. On the extracted core the slow-mode margin is 69.5, 74.1, 73.6 and 67.7
deg at tt, ss_cold, ss_hot and ff_hot, and the fast-mode gain margin rose from 10.9 to 12.4 dB at
its worst (bench loop). The crossed corners give at least 66.6 deg in slow mode wherever the
margin can be read (fast devices at 3.6 V and -40 C). The step above overshoots by 3.7 %, and at 0.575 VDD at tt by 1.8 % against
8.0 %. On the schematic at the four locked corners the change also cut the wake-up's peak supply
current at ss_cold from 1.55 to 0.79 mA and the worst function error at ff_hot from 0.51 to
0.35 mV, and moved slow-mode PSRR from VSS at 100 kHz at tt from 18.9 to 22.9 dB, with PSRR from
VDD unchanged (scratch runs of benches wakeup, function and rejection). In the CI run of commit
10d476c the core settles its 10 mV step in 98 to 102 ns, against 84 to 114 ns before, and row
model_settle reads 18.5 % at ss_cold and 3.2 to 5.7 % at the other corners, so it stays pending.

One case stays open. With fast devices, wcs passives, 3.6 V and 105 C (crossed corner
ff_hot_slowpass), in slow mode at 0.45 and 0.475 VDD, the open loop's DC gain is negative, 118 to
123 dB at -180 deg below 0.01 Hz, before this change as after it. The loop post refuses such a
sweep, so the crossed run prints no slow-mode margin there. At the crossing the margin is 78.6
and 77.4 deg, and a 10 mV follower step there settles with no overshoot (scratch transient), so
the follower is stable. Its cause was not traced in this change. The note on the open-loop
gain's sign at ff_hot found the same symptom from the control nMOS's substrate current, which
the narrow slow-mode device holds off at the four locked corners.

Slow-mode wake-up and live MODE edges
-------------------------------------
The 2 us wake-up is the specification's fast-mode row, and the README and the datasheet say so.
The wakeup bench with MODE held low instead takes 2.33, 2.48, 2.27 and 1.98 us from EN to within
1 mV at tt, ss_cold, ss_hot and ff_hot (scratch copy of the bench on the extracted core with the
gate-to-gate capacitor), so slow mode is not held to 2 us. The kick bench's 10 ns MODE edge
while enabled moves OUT by 159 mV at tt. With a 1 us edge in a scratch copy of that bench, OUT
moves by 1.64, 1.34 and 1.76 V going to slow mode at tt, ss_cold and ff_hot, most of the way to a
rail from mid-supply, and comes back within 1.8 to 2.5 us. MODE changes only while EN is low.

The supply bench stopped on its time step
-----------------------------------------
The datasheet's run of the supply bench on the core with the gate-to-gate capacitor stopped at
ss_cold with "timestep too small" on OUT 0.41 us after EN, with the input at VDD - 0.3 V and the
load returned to it. The same wake-up alone, with a 2 ns and with a 20 ns largest step, gave the
same smooth waveforms, and the whole bench with the steps of the other common modes before it
stopped at the same instant whatever their order, so the stop is ngspice's step control and not
the circuit. With a 10 ns largest step the bench completes at every corner and gives the same
currents at tt, ss_hot and ff_hot as before (scratch runs on the extracted netlist). The sign-off
runs this bench at tt and ff_hot only, which is why CI had not met it.

