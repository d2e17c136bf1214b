Design notes
============

Each note is a failure met while the first whole circuit was built, with its cause and the fix
now in the circuit or the benches. Figures come from the schematic netlist with estimated wire
loads, through ``signoff sim``, ``signoff run`` or ``make size`` as each note says, unless the
note names a scratch deck.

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

Slow-mode class-AB minimum current
----------------------------------
This one is still open. With the narrow control nMOS, the class-AB loop no longer holds a minimum
current in slow mode. When the follower sits at VDD - 0.3 V and the output sources its full load
current, the output nMOS turns off and GN falls until the output-side bottom cascode leaves
saturation (``make size MODE=slow``, OUT high, -52 mV at ss_hot and -92 mV at ff_hot). The rows
that this could touch (function, swing and gain at mid-supply) are met at every corner, but a
slow-mode output that crosses over from sourcing to sinking will do so with a dead band. A
minimum-current clamp on GN in slow mode is the likely fix.
