# meerkat-drive

meerkat-drive is a rail-to-rail class-AB operational amplifier, delivered as a hard macro on IHP SG13G2
for the analog domain of a microcontroller. It buffers the ADC input during a conversion and serves as a
general-purpose op-amp, and it is powered only while it is needed. Fast mode reaches 5 MHz of unity-gain
frequency into 20 pF and 10 kOhm, slow mode runs on about a tenth of the current, and in fast mode the
macro wakes from power-down in 2 us.

The circuit is hand-written SPICE in five blocks, made of the kit's sg13_hv MOS devices, rppd resistors
and cap_cmim capacitors. A complementary input stage with constant-gm current switching drives a
folded-cascode summing stage, which drives a Monticelli class-AB output stage. Cascoded Miller capacitors
compensate the loop in fast mode, slow mode adds plain Miller capacitors at the output gates, and a
capacitor between the output gates carries the signal from one to the other in both modes. Every
device is sized from gm/ID tables of the sg13_hv transistors, which `make gmid` builds and `make size`
compares with the simulated operating point. The whole amplifier is drawn as one core of 175 x 146 um by
`layout/meerkat_opamp.py`, and every bench simulates the core as extracted from that layout.

```
           IBIAS   EN   MODE
             |      |     |
      +------v------v-----v----------------------------------+
      | meerkat_bias: root and scaled mirrors, switch,       |
      | cascode and class-AB references, power-down clamps  |
      +--+------------+-------------------+-------------------+
         | VBPT VSW   | VBPS VCP VCN      | VABP VABN
 INP  +--v---------+  +--v-------------+  +--v----------------+
 ---->| meerkat_   |->| meerkat_       |->| meerkat_output    |---+--> OUT
 INN  | input      |  | summing        |  | class-AB control, |   |
 ---->| n, p pairs |  | folded cascode |  | output devices    |   |
      +------------+  +--^---------^---+  +--^-----------^----+   |
                         | NP, PP  | GP, GN  |           |        |
                      +--+---------+---------+-----------+--+     |
                      | meerkat_comp: Cc at NP and PP, slow |<----+
                      | mode adds Cc at GP and GN, and C    |
                      | from GN to GP                       |
                      +-------------------------------------+
```

![Drawn core](doc/layout.png)

The figures of every block's signals at every corner, the curves and the model's parameters are in the
datasheet, [doc/datasheet.md](doc/datasheet.md). `doc/layout.png` is made from the GDS by `make layout-plot`. The input pairs sit in the left column
between the two bands of the summing stage, the bias block in the right column under the five
capacitors, and the output devices in the bands above and below it.

## How the circuit works

The input stage has an nMOS and a pMOS pair side by side, so the common mode can run from rail to
rail. A single tail current of 32 uA in fast mode (3.2 uA in slow mode) feeds the pMOS pair. As the
common mode rises towards VDD, a current switch with its gate at VSW takes the tail away from the
pMOS pair and mirrors it into the nMOS tail at 0.8 of its value, so only one pair conducts at either
end and both share the current in the middle. The nMOS pair gives more gm than the pMOS pair at the
same current, and the 0.8 evens that out, so the total input gm moves by under 10 % over the whole
range at every corner instead of doubling in the middle. The switch sits far enough from the rail
that the pMOS pair still has headroom when it hands over.

The summing stage is a folded cascode. Both pairs fold their signal currents into the top and
bottom cascode branches, whose outputs GP and GN drive the output devices directly. The bottom
branch ends in a mirror that turns the two halves into one output, and the cascodes are long and
run below moderate inversion, so the stage gives most of the open-loop gain. Their flicker noise
set the input noise, so the bottom mirror and the top current sources carry rppd degeneration
(about 0.17 V and 0.07 V in fast mode), and slow mode adds 21 kOhm more under the mirror, which a
switch shorts in fast mode. On the extracted core at tt that takes the input noise at 1 kHz from
119 to 55 nV/rtHz in fast mode and from 161 to 76 nV/rtHz in slow mode (datasheet runs). The mirror runs near weak inversion, so the drop fits under
the pMOS pair's drains without taking its headroom near 0 V of input. The cascode gates come from VCP and VCN, which the bias block makes as a diode plus an rppd
level shift, so each cascode keeps about 0.3 V across its source device.

The output stage is a Monticelli class-AB stage. A floating pair of control transistors, a pMOS
and an nMOS between GP and GN, holds the gate-to-gate voltage of the two output devices so that
their product of currents stays about constant. Replicas of an output device and a control device
in the bias block set the control gates (VABP and VABN), so the quiescent current of the output
devices, about 300 uA in fast mode, tracks process and temperature, and neither side shuts off
completely when the other sources the full load. In slow mode three quarters of each output device
is parked. The loop is compensated by Miller capacitors from OUT to the cascode sources, 2.1 pF at
NP and 3.5 pF at PP, which split the poles without the feed-forward zero of a plain Miller
capacitor. NP follows VDD and PP follows VSS, so leaning the split towards PP keeps more of the
supply ripple off OUT. Slow mode adds plain Miller capacitors of 1.4 pF at GP and at GN.

A 2.5 pF capacitor from GN to GP ties the two output gates together near the crossing. The p pair
lands its whole signal on GN, through PP directly and through the bottom mirror, while the n pair
lands half of its signal on each gate. When OUT sources the load, the output nMOS idles near its
class-AB minimum, so the signal on GN has to reach the output pMOS through GP, and the control
nMOS, which is narrow in slow mode, is too weak to carry it there near the crossing. The capacitor
carries it instead. This matters most in slow mode with the input above mid-supply and just below
the hand-over, where the p pair still carries the signal and the follower sources the load.

The bias block takes the 5 uA into IBIAS through a root diode and mirrors it into every reference:
the tail, the switch level, the cascode levels, the class-AB replicas and the summing stage's
current sources. In slow mode the scaled root switches to a diode ten times wider, so the legs
that it feeds run at a tenth of their fast-mode current. The VCP and VCN legs run eight times
their slow-mode current in fast mode, which keeps the cascode gates stiff, so a small step
settles to 0.1 % in about 100 ns and the cascode gates settle within 1 us of EN. When EN is low,
IBIAS is disconnected and every bias node is clamped to the rail that turns its devices off (GP,
VCP and the pMOS gates to VDD, GN, VCN, the tail node and the nMOS gates to VSS), and OUT is left
to its load. When EN rises, VCN and VABN come up ahead of VABP, so the output stage wakes
balanced, and in fast mode the follower settles inside 2 us, also when EN returns a few
nanoseconds after it fell.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | Non-inverting and inverting inputs, 0 to VDD |
| OUT | output | Rail-to-rail output, high impedance in power-down |
| EN | input, static | High enables the macro, low is power-down |
| MODE | input, static | High is fast mode, low is slow mode; change it while EN is low |
| IBIAS | input | 5 uA reference current flowing into the pin |
| VDD, VSS | supply | 2.7 to 3.6 V, -40 to 105 C |

## Results

Every figure below comes from the core as drawn and extracted by Magic, in the run of `.ci/run` on a
fresh clone of commit 2606340 with an empty HOME, which took 20 minutes of wall time and 117
CPU-minutes on 8 cores (`/usr/bin/time -v`), most of it `signoff run -j 8` on both configurations.
The loop bench takes about 41 of those CPU-minutes, in twelve runs of 38 operating points each: the
four corners of each configuration and four more under the cascode-capacitor fault, 176 to 226 s a
run by the times of their logs. The whole run is meant to stay within 150 CPU-minutes, so that it
ends within two hours on two cores, and this one is within it. The architecture also asks that the
core's share come down to 90 CPU-minutes before the gain stage is built; all 117 are the core's, so
that share is 27 CPU-minutes over. The same benches, on the core before the mirror's substrate tie
was added, took 169 CPU-minutes in the run of 10d476c and gave the same figures to the digits
printed here; the difference in time was not traced. `signoff/meerkat_core.toml` ends SIGNOFF PASS.
`signoff/meerkat.toml` ends SIGNOFF OPEN: every row of the core is met at every corner except
model_settle, which is unmet after three recorded attempts, and the rest of the pending list is the
gain stage, which is not built yet. All three planted faults are caught. The table gives the worst
corner of each row. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every corner, the
figures that no row gates (noise and its largest contributors, PSRR from both rails, settling,
full-range steps, wake-up after a short power-down, bias-node drift, offset at three common modes,
load capacitance and more) and the curves, each marked with its source and run. The corners are tt
(3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 105 C) and ff_hot (3.6 V, 105 C), the slow and
fast corners with the matching resistor and capacitor corners. Offset is the 3-sigma spread of 100
mismatch samples at tt. The drawn core is 175 x 146 um, 25,550 um2 (`meerkat_opamp.area_um2`).

| Row | Limit | Worst figure | Margin | Status |
|---|---|---|---|---|
| Follower error at the sample instant, tt (function_tt) | at most 2 mV | 0.012 mV | 1.99 mV | met |
| Follower error at the sample instant (function) | at most 2 mV | 0.49 mV at ff_hot | 1.51 mV | met |
| Open-loop DC gain, fast mode | at least 80 dB | 111.5 dB at ss_hot | 31.5 dB | met |
| Open-loop DC gain, slow mode | at least 80 dB | 90.5 dB at ss_hot | 10.5 dB | met |
| Unity-gain frequency, fast mode (ugf_fast, and ugf_fast_extracted of the core) | at least 5 MHz | 5.83 MHz at ss_hot | 0.83 MHz (16 %) | met |
| Phase margin, fast mode | at least 55 deg | 68.6 deg at ff_hot | 13.6 deg | met |
| Phase margin, slow mode | at least 55 deg | 67.7 deg at ff_hot | 12.7 deg | met |
| Wake-up to within 1 mV, fast mode | at most 2 us | 0.95 us at ss_hot | 1.05 us | met |
| Output high, fast mode | at most 150 mV | 3.6 mV at ss_hot | 146 mV | met |
| Output low, fast mode | at most 150 mV | 4.3 mV at ss_hot | 146 mV | met |
| Output high, slow mode | at most 150 mV | 11.8 mV at ss_hot | 138 mV | met |
| Output low, slow mode | at most 150 mV | 13.5 mV at ss_hot | 137 mV | met |
| Input offset, fast mode, 3 sigma | within 6 mV | 2.01 mV | 3.99 mV | met |
| Input offset, slow mode, 3 sigma | within 6 mV | 2.46 mV | 3.54 mV | met |
| Quiescent current, fast mode, tt | at most 700 uA | 491 uA | 209 uA | met |
| Quiescent current, slow mode, tt | at most 60 uA | 42.6 uA | 17.4 uA | met |
| Model against the extracted core, 0.1 % settling of a 10 mV step, fast mode | at most 15 % | 18.5 % at ss_cold | -3.5 % | unmet, pending |
| Power-down current, ff_hot (stretch) | at most 50 nA | 20.1 nA | 29.9 nA | met |
| Input gm deviation, fast mode (stretch) | at most 10 % | 8.7 % at ff_hot | 1.3 % | met |
| Input gm deviation, slow mode (stretch) | at most 10 % | 9.3 % at ff_hot | 0.7 % | met |

Gain is taken at mid-supply. Crossing and margins are the worst over nineteen common modes of the
follower: 0.3 V, VDD - 0.3 V, VDD/2 and every 0.025 VDD from 0.45 to 0.85 VDD, through the tail's
hand-over. The phase margin is the worst over every 0 dB crossing. The same run's loop bench
prints gain margins of 12.4 to 13.9 dB in fast mode and 16.0 to 16.6 dB in slow mode over the
corners. Its wakeup bench prints an output excursion after EN of 147 to 190 mV, a peak supply
current of 0.48 to 0.77 mA, and a largest move of the class-AB and cascode bias nodes after 1.5 us of
0.19 mV. The model row compares the Verilog-A model, with the parameters that its bench takes from
the extracted core at the corner, against that core. The core settles in 98 to 102 ns, where a
tail of a few microvolts decides the 0.1 % time, and the model misses it at ss_cold; the design
notes give the cause and the three attempts. The faults caught in that run are the VCP clamp on the
wrong enable polarity (fails wake_fast), the cascode compensation capacitors drawn at half their
length (fails pm_fast) and an open MODE leg in the layout (fails LVS).

Revision B had targets of its own beyond the rows, from the review of the signed-off core. These
figures are from the datasheet's runs of the same commit on the extracted core at tt, except the
settling, which is the model bench's.

| Target | Goal | Figure | Status |
|---|---|---|---|
| Input noise at 1 kHz, fast mode, tt | at most 60 nV/rtHz | 54.9 nV/rtHz | met |
| Input noise at 1 kHz, slow mode, tt | at most 120 nV/rtHz | 75.8 nV/rtHz | met |
| 0.1 % settling of a 10 mV step, tt | at most 130 ns | 98 ns | met |
| 0.1 % settling of a 10 mV step, every corner | at most 180 ns | 102 ns at ss_hot | met |
| PSRR from VDD at 100 kHz, fast mode | at least 60 dB | 46.5 dB (42.8 dB from VSS) | not met |
| PSRR from VDD at 100 kHz, slow mode | at least 40 dB | 25.2 dB (22.6 dB from VSS) | not met |
| Class-AB and cascode bias nodes after 1.5 us from EN | within 5 mV | 0.19 mV at ss_hot | met |
| Fast-mode gain margin, every corner and common mode | at least 10 dB | 12.4 dB at ss_cold | met |

The PSRR targets are not met after three recorded attempts, because moving more of the
compensation towards VSS takes the fast-mode gain margin under 10 dB; the design notes give the
attempts and their figures. The failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst), and the review findings with the test or run that
covers each are in [doc/design_review.rst](doc/design_review.rst).

## Getting started

The project needs these tools on the machine:

- `signoff`, the sign-off command of this design flow. It runs the benches at every corner and holds each
  figure to the specification. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  every failing item is on the pending list, `signoff/pending`, and those rows still stand.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- KLayout with the kit's PCells, which draws the core and runs the tie-reach check below, and Magic
  and netgen, which `signoff` runs for extraction and LVS.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- Python 3.11 with `venv`. The Makefile installs numpy, scipy, matplotlib and pytest into `.venv`.

Two commands do all the set-up:

```
make signoff    # builds the virtual environment and the layout, runs signoff on every configuration, prints signoff/pending
make test       # builds the virtual environment and runs the measurement-code tests
```

Other targets:

```
make gmid                 # gm/ID tables of sg13_hv nMOS and pMOS into build/gmid/
make size MODE=fast       # device-by-device sizing report against the tables (also MODE=slow)
make layout               # the drawn core, build/gds/meerkat_opamp.gds
make layout-plot          # doc/layout.png from the GDS
make tie-reach            # the kit's rule LU.b for every part of N+ active, which CI runs after make layout
make crossed              # loop, wakeup, swing and function benches at the crossed corners, outside CI
make model                # the Verilog-A model, compiled by OpenVAF into build/model/
make long-record          # after make signoff: the model's large-step settling against load, doc/long_record.rst
make datasheet            # after make signoff: the datasheet benches, the long record, doc/datasheet.md and its plots
signoff sim signoff/meerkat.toml function --corner tt    # one bench at one corner while designing
signoff extract signoff/meerkat_core.toml                # LVS of the drawn core alone, in seconds
```

The kit's KLayout deck, which `signoff` runs for DRC, flags an N+ active shape under LU.b only when
no part of it comes within 20 um of a substrate tie, while the rule holds for every part. `make
tie-reach` judges every part of N+ active in PWell against a 20 um disc round each tie. It exits
non-zero on a part out of reach and on a layout that it cannot judge, and `.ci/run` fails on it.
The drawn core meets it with no part out of reach.

## Repository

| Path | Contents |
|---|---|
| `spice/` | The five blocks and the top cell `meerkat_opamp`, one subcircuit a file |
| `layout/` | `meerkat_opamp.py`, the KLayout script that draws the core block by block, the plot script, and `tie_reach.py`, the substrate-tie reach check |
| `bench/` | Testbenches, plain ngspice decks: function, loop, wakeup, swing, offset, supply, gm; `model/` holds the decks of the model bench and `datasheet/` those of the datasheet |
| `model/` | `meerkat_opamp.va`, the Verilog-A model with the macro's pins |
| `python/meerkat/` | Raw-file reader, loop and settling measurements, worst-case picks, bench post steps, the model bench and its fit, the long record, the datasheet generator, gm/ID tables, design equations and the sizing report |
| `tests/` | pytest tests of the measurement code and of the tie-reach check; inputs written here are in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | `meerkat.toml` (every row, on the extracted core), `meerkat_core.toml` (the drawn checks), the locked limits copied as `*.limits.toml`, `pending`, and in `extra/` the crossed corners and the datasheet benches |
| `doc/` | The datasheet and its plots, the long record, the design review table, the design notes and the layout plot |
