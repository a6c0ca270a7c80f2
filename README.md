# REMXO

REMXO is a 16 MHz Pierce crystal oscillator macro for the IHP SG13G2
microcontroller process, designed at transistor level on sg13_lv devices
for a 1.08 to 1.32 V supply and -40 to 85 C. At power-up a
successive-approximation search sets the core bias to the least current
that gives 400 mV peak at the core gate. The core current is the sum of a
nominal mirror and a 10-stage M/3M sub-binary ladder of radix 1.77, the
calibration scheme of Pastre and Kayal (A Digital Calibration Methodology
and its Application to a Hall Sensor Microsystem, sections 2 and 3.1). A
source-follower peak detector with a matched replica and a StrongARM
comparator sense the gate amplitude, a self-biased inverter squares the
gate signal, and the start-up and search logic is synthesisable
SystemVerilog.

```
            VREF    IREF      CLK (1 MHz)           EN RST_N LOAD CODE_IN
              |       |          |                    |   |    |     |
              v       v          v                    v   v    v     v
   +-------------+ +--------+ +--------+  CMP  +--------------------------+
XI-+-> pkdet     | | mirror | |  cmp   |------>| remxo_ctrl (logic)       |--> READY
 | | peak/replica|-| I_nom  | |StrongARM       | kick, search, settle     |--> CODE[9:0]
 | +-------------+ | I_LAD  | +--------+       +--------------------------+
 |      VPK,VREP   +--------+                         | CODE[9:0]
 |                   | PSUM (x4 into XO)              v
 |   +---------------+----------------------+   +----------+
 +---| core: M1, C1, C2, R_B, XO servo      |<--| ladder   |  M/3M, 10 stages
 |   +--------------------------------------+   +----------+
 +--> squarer --> CLK_OUT
```

## 1 Results

The table below gives the figures of the whole-circuit bench and the block
benches at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and
-40 C, ff_hot at 1.32 V and 85 C).
The figures come from the sign-off run `signoff run signoff/remxo.toml` of
this revision, read from its spec table. Each is a schematic figure on
transistors, since no block is drawn yet, and the model rows wait for the
Verilog-A model. A limit marked (project) is the project's own row for the
plan review's coverage.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Steady gate amplitude at the searched code (mV) | top | 408.7 | 400.3 | 397.5 | 320 to 480 |
| Small-signal negative resistance at the code (ohm) | top | 301.0 | 334.8 | 285.4 | at least 240 |
| Supply current at the code (uA) | top | 244.4 | | | at most 400 |
| Searched code | top | 344 | | | |
| Threshold amplitude of detector and comparator (mV) | top | 419.6 | 419.6 | 419.6 | 360 to 440 (project) |
| Power over loss, less one, from 0.8 a_th (%) | top | 23.8 | 23.6 | 27.9 | above 0 (project) |
| One less power over loss, from 1.2 a_th (%) | top | 15.6 | 14.8 | 22.2 | above 0 (project) |
| Wrong readings with the logic | top | 0 | 0 | 0 | 0 (project) |
| Servo loop phase margin (deg) | core | 56.7 | 43.3 | 68.2 | at least 45 |
| Core bias start-up (us) | core | 10.1 | 14.1 | 9.8 | at most 100 |
| Core drain margin at the gate peak (mV) | core | 125.9 | 159.4 | -166.5 | above 0 (project) |
| Least no-missing-code margin, 40 samples (%) | ladder | | 10.0 | | at least 0 |
| The same at 1.0 V, 40 samples (%) | ladder | | 10.3 | | at least 0 (stretch) |
| LSB branch beyond 5 UT (mV) | ladder | 70.2 | 167.1 | -16.7 | above 0 (project) |
| Sigma/mean of w2/w1, 40 samples | ladder | | 0.0365 | | at most 0.031 (project) |
| Squarer duty cycle (%) | squarer | 49.5 | 49.6 | 50.0 | 45 to 55 |
| Squarer loop phase margin (deg) | squarer | 60.1 | 52.6 | 63.5 | at least 45 |
| Squarer start-up (us) | squarer | 9.9 | 9.9 | 9.9 | at most 100 |
| Comparator offset sigma, 40 samples (mV) | cmp | 1.71 | | | at most 2.33 (project) |

The threshold amplitude is the middle of a 4.9 mV bracket of a rising
staircase, so equal values at three corners mean only that the threshold
fell in the same bracket. The top bench measures the frequency at
15.988 MHz, about 0.08 % below the loaded crystal frequency, which is the
frequency warping of the trapezoidal step of 1 ns that the crystal runs use.
The squarer's start-up is counted from the start of the 10 us supply ramp.

Every row of the specification that is not met yet, and every part that is
not built yet, is listed with its reason in `signoff/pending`, which CI
prints.

## 2 Use

The whole circuit runs at the typical corner with

    make sim-top

and every test, the measurement library's and the sign-off, runs with

    make test

`make sim-BENCH CORNER=ss_cold` runs one block bench at one corner.

## 3 Tools

The sign-off command `signoff` is a tool that the project needs. It is
installed on the chip machine and is not part of this repository. It runs
the benches at the corners of the locked limits file, holds every figure to
the specification and plants the faults of `signoff/remxo.toml`. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The simulations use ngspice 45 with the kit's OSDI models, the logic runs
in ngspice through d_cosim with Icarus Verilog, and the library needs
Python 3 with NumPy and pytest (`requirements.txt`). `.ci/run` installs what
a fresh machine lacks and runs `make test`.

## 4 Repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block, and remxo_top |
| benches/ | ngspice decks and the whole-circuit command bench |
| rtl/ | remxo_ctrl, its d_cosim wrapper and build rules |
| remxo/ | measurement library |
| tests/ | library tests, planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | plan review findings, design failures |
