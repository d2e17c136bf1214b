# meerkat-drive

meerkat-drive is a rail-to-rail class-AB operational amplifier, delivered as a hard macro on IHP SG13G2
for the analog domain of a microcontroller. It buffers the ADC input during a conversion and serves as a
general-purpose op-amp, and it is powered only while it is needed. Fast mode reaches 5 MHz of unity-gain
frequency into 20 pF and 10 kOhm, slow mode runs on about a tenth of the current, and the macro wakes from
power-down in 2 us.

The circuit is hand-written SPICE in five blocks, made of the kit's sg13_hv MOS devices, rppd resistors
and cap_cmim capacitors. A complementary input stage with constant-gm current switching drives a
folded-cascode summing stage, which drives a Monticelli class-AB output stage. Cascoded Miller capacitors
compensate the loop. Every device is sized from gm/ID tables of the sg13_hv transistors, which
`make gmid` builds and `make size` compares with the simulated operating point.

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
      +------------+  +--^---------^---+  +-------------------+   |
                         | NP      | PP                           |
                      +--+---------+---+                          |
                      | meerkat_comp   |<-------------------------+
                      | Cc, slow Cc    |
                      +----------------+
```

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

Every figure below comes from the schematic netlist with estimated wire loads (no layout is drawn yet),
in the run `signoff run -j 8 signoff/meerkat.toml` of this tree. Its per-corner values are in
`build/signoff/meerkat/spec/values.csv` after a run. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V,
-40 C), ss_hot (2.7 V, 105 C) and ff_hot (3.6 V, 105 C). Offset is the 3-sigma spread of 100 mismatch
samples at tt.

| Row | Limit | Worst figure (schematic) | Status |
|---|---|---|---|
| Follower error at the sample instant, tt (function_tt) | at most 2 mV | 0.018 mV | met |
| Follower error at the sample instant (function) | at most 2 mV | 0.040 mV at ff_hot | met |
| Open-loop DC gain, fast mode | at least 80 dB | 107.5 dB at ff_hot | met |
| Open-loop DC gain, slow mode | at least 80 dB | 89.0 dB at ss_hot | met |
| Unity-gain frequency, fast mode | at least 5 MHz | 7.9 MHz at ss_hot | met |
| Phase margin, fast mode | at least 55 deg | 69.9 deg at ff_hot | met |
| Phase margin, slow mode | at least 55 deg | 86.3 deg at ss_cold | met |
| Wake-up to within 1 mV, fast mode | at most 2 us | 1.13 us at ss_hot | met |
| Output swing from each rail, both modes | at most 150 mV | 13.6 mV (low, slow mode, ss_hot) | met |
| Input offset, fast mode, 3 sigma | within 6 mV | 3.5 mV | met |
| Input offset, slow mode, 3 sigma | within 6 mV | 4.4 mV | met |
| Quiescent current, fast mode, tt | at most 700 uA | 499 uA | met |
| Quiescent current, slow mode, tt | at most 60 uA | 45.2 uA | met |
| Power-down current, ff_hot (stretch) | at most 50 nA | 23.5 nA | met |
| Input gm deviation, fast mode (stretch) | at most 10 % | 14.7 % at ff_hot | missed |
| Input gm deviation, slow mode (stretch) | at most 10 % | 18.1 % at ff_hot | missed |
| Model against transistors, settling time | at most 15 % | no model yet | pending |

Gain, crossing and margin are the worst over the follower at 0.3 V, VDD/2 and VDD - 0.3 V, except the
gains, which are taken at mid-supply. The open items, with their reasons, are in `signoff/pending`, and
the failures met on the way are in [doc/design_notes.rst](doc/design_notes.rst).

## Getting started

The project needs these tools on the machine:

- `signoff`, the sign-off command of this design flow. It runs the benches at every corner and holds each
  figure to the specification. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  every failing item is on the pending list, `signoff/pending`, and those rows still stand.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with `venv`. The Makefile installs numpy, scipy, matplotlib and pytest into `.venv`.

Two commands do all the set-up:

```
make signoff    # builds the virtual environment, runs signoff on every configuration, prints signoff/pending
make test       # builds the virtual environment and runs the measurement-code tests
```

Other targets:

```
make gmid                 # gm/ID tables of sg13_hv nMOS and pMOS into build/gmid/
make size MODE=fast       # device-by-device sizing report against the tables (also MODE=slow)
signoff sim signoff/meerkat.toml function --corner tt    # one bench at one corner while designing
```

## Repository

| Path | Contents |
|---|---|
| `spice/` | The five blocks and the top cell `meerkat_opamp`, one subcircuit a file |
| `bench/` | Testbenches, plain ngspice decks: function, loop, wakeup, swing, offset, supply, gm |
| `python/meerkat/` | Raw-file reader, loop and settling measurements, worst-case picks, bench post steps, gm/ID tables, design equations and the sizing report |
| `tests/` | pytest tests of the measurement code; inputs written here are in `tests/cases/` |
| `signoff/` | `meerkat.toml`, the locked limits copied as `meerkat.limits.toml`, and `pending` |
| `doc/` | Design review table and design notes |

Not built yet, and listed in `signoff/pending`: the Verilog-A model and its bench, the drawn and extracted
core, the datasheet, and the planted faults.
