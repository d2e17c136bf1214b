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
report shows 285 uA and 14 uA at typical.

Slow-mode supply current at the top of the input range
------------------------------------------------------
With the follower at VDD - 0.3 V the slow mode drew 70 uA at typical against the 60 uA limit
(``make size MODE=slow``, branch table). Two causes added up. The output nMOS was 0.5 um long,
and its DIBL at a VDS near VDD raised its current above the replica's, so the class-AB loop
settled at twice the quiescent current. The In/2 adders also took their diode current at the
full In. The output nMOS is now 1 um long and the adder diode runs at In/4 with a 1:2 mirror.
The worst slow-mode current is 47.4 uA (row iq_slow).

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

Open-loop gain changes sign at ff_hot in slow mode
--------------------------------------------------
This one is still open. At ff_hot (3.6 V, 105 C) in slow mode, with the input at mid-supply,
the loop bench reads a loop gain of 75 dB at -179 degrees at 1 Hz, rising to -90 degrees by
1 kHz. That is a right-half-plane pole in the open loop. The closed follower is stable and
accurate (row function, 0.07 mV at ff_hot), but the open loop would latch. A scratch deck that
injects a test current into GP with the loop open for AC shows a negative resistance of about
-34 MOhm at GP and GN at 3.6 V and a positive one at 2.7 V, at any temperature. Turning off
impact ionization in a private copy of the kit's nMOS model made it positive again, so the cause
is the substrate current of the class-AB control nMOS. That device holds GP - GN, about 2.6 V,
and its substrate current leaves GP and grows when GN falls. Lengthening the control devices to
2 and 4 um changed nothing. The next step is to split that voltage, for example with an nMOS
cascode in series with the control nMOS and its replica. Rows gain_slow and pm_slow stay in the
pending list for ff_hot.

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
