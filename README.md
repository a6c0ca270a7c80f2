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

The table below gives every row's figure at the three corners (tt at 1.2 V
and 27 C, ss_cold at 1.08 V and -40 C, ff_hot at 1.32 V and 85 C). The
figures come from the sign-off run `signoff run signoff/remxo.toml` that
`.ci/run` made on a clean clone of revision 7dfc037, read from its run
folders, except the three squarer rows, which come from `signoff sim
crossings/remxo_crossings.toml squarer` on a clean clone of revision
c0cee8a, whose bench reads the self-bias loop's return ratio by double
injection. The core transistor, the mirror and the ladder are drawn, and
every bench simulates them from their extracted layout (capacitance only).
The detector, comparator and squarer are schematic transistors with
estimated wire loads, so the sign-off marks the benches that hold them
"schematic". The model rows come from the Verilog-A core and servo, fitted
at each corner to the extracted cells by each model bench itself. Every run
that holds the crystal drives its clocks from a source without breakpoints
and runs trap at 1 ns. A limit marked (project) is the project's own row
for the review's coverage. The datasheet (doc/datasheet.rst) gives the same
figures by function.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Calibrated amplitude at the gate after the search (mV) | model | 414.1 | 413.8 | 413.9 | 320 to 480 |
| Power-up to READY (ms) | model | 7.00 | 6.38 | 6.51 | at most 12 (8, project) |
| Balance amplitude, model against transistors, at the agreement code (%) | model | 4.29 | 2.77 | 5.21 | at most 10 |
| Steady gate amplitude at the searched code (mV) | top | 429.9 | 431.8 | 427.9 | 320 to 480 |
| Small-signal negative resistance at the code (ohm) | top | 276.4 | 296.8 | 270.2 | at least 240 |
| Supply current at the code (uA) | top | 247.2 |  |  | at most 400 (tt) |
| Squarer duty cycle (%) | squarer | 49.54 | 49.61 | 49.99 | 45 to 55 |
| Core servo phase margin, lower of code 0 and 1023 (deg) | core | 66.71 | 67.89 | 64.59 | at least 45 |
| Core bias start-up (us) | core | 36.92 | 55.22 | 26.99 | at most 100 |
| Squarer loop phase margin, return ratio (deg) | squarer | 51.55 | 45.34 | 54.45 | at least 45 |
| Squarer start-up (us) | squarer | 9.89 | 9.89 | 9.90 | at most 100 |
| Phase noise at 1 kHz, an estimate from .noise (dBc/Hz) | noise | -134.9 | -134.8 | -135.0 | at most -140 (stretch) |
| Searched code, transistors | top | 360 | 645 | 208 |  |
| Searched code, model | model | 304 | 562 | 154 |  |
| Model's best code from settled trials | model | 304 | 562 | 160 |  |
| Distance of the searched code from the model's best code (LSB) | model | 0.000 | 0.000 | -0.337 | -1 to 1 (project) |
| Trial amplitude at the best code against the threshold (%) | model_trials | 0.086 | -0.024 | 0.23 | -1 to 1 (project) |
| Balance amplitude at the model's best code (mV) | model_trials | 414.8 | 414.4 | 415.3 | 320 to 480 (project) |
| Envelope time constant against 2 L_m/ESR (%) | model | 4.98 | 3.34 | 5.42 | -10 to 10 (project) |
| Settled envelope without the logic less with it (%) | model | -0.092 | -0.099 | -0.085 | -0.5 to 0.5 (project) |
| Envelope spread in the 1 ms after READY (%) | model | 0.077 | 0.037 | 0.06 | at most 2 (project) |
| XO's DC at the end of the start-up run (mV) | model | 547.5 | 548.1 | 545.5 | 525 to 575 (project) |
| READY after a LOAD start from rest (ms) | model | 2.26 | 2.44 | 2.15 | at most 12 (project) |
| Amplitude after a LOAD start from rest (mV) | model | 414.2 | 413.8 | 414.7 | 320 to 480 (project) |
| Core fit, RMS relative error (%) | model_trials | 4.34 | 6.95 | 3.52 | at most 8 (project) |
| Servo fit, RMS error up to 3 MHz (dB) | model_trials | 0.87 | 1.00 | 0.65 | at most 2 (project) |
| XO against 0.55 V in the agreement trials (mV) | model | 4.81 | 6.05 | 7.62 | at most 25 (project) |
| Supply current with EN low (uA) | top | 0.237 | 0.125 | 1.47 | at most 2 (project) |
| Threshold amplitude of detector and comparator (mV) | top | 419.6 | 419.6 | 419.6 | 360 to 440 (project) |
| Whole macro reads below at 15 % under the threshold | macro | 1 | 1 | 0 | 1 (project) |
| Whole macro reads above at 15 % over the threshold | macro | 1 | 1 | 1 | 1 (project) |
| Power over loss, less one, from 0.8 a_th (%) | top | 24.92 | 25.71 | 24.70 | above 0 (project) |
| One less power over loss, from 1.2 a_th (%) | top | 14.16 | 13.86 | 14.73 | above 0 (project) |
| Wrong readings with the logic | top | 0 | 0 | 0 | 0 (project) |
| XO's DC at the code, crystal running (mV) | top | 543.0 | 544.1 | 536.6 | 525 to 575 (project) |
| XO's DC in every window against its settled level (mV) | top | 5.71 | 9.85 | 11.93 | at most 25 (project) |
| Servo crossover, lower of code 0 and 1023 (kHz) | core | 155.5 | 139.3 | 139.2 | at least 50 (project) |
| XO's DC after a 10 mV reference step, overshoot (%) | core | 4.92 | 4.45 | 5.81 | at most 25 (project) |
| Core drain margin at the gate peak (mV) | core | 52.02 | 67.68 | 49.10 | above 0 (project) |
| XO's DC against 0.55 V, 400 mV at the gate (mV) | core | 3.97 | 2.27 | 6.07 | at most 25 (project) |
| Gate DC above the servo's floor (mV) | core | 168.3 | 257.6 | 56.12 | above 0 (project) |
| Lowest XI, 400 mV at the gate (mV) | core | -179.0 | -98.12 | -264.3 | at least -300 (project) |
| Settling drift of the core bench (mV) | core | 0.879 | 0.174 | 0.847 | at most 2 (project) |
| Mean radix of stages 3 to 10 | ladder | 1.783 | 1.779 | 1.776 | 1.74 to 1.80 (project) |
| LSB branch beyond 5 UT (mV) | ladder | 71.59 | 56.56 | 88.74 | above 0 (project) |
| Dump side of the LSB branch beyond 5 UT (mV) | ladder | 69.21 | 54.07 | 84.20 | above 0 (project) |
| Ladder input above its sink's 150 mV (mV) | ladder | 222.9 | 119.3 | 340.4 | above 0 (project) |
| Least no-missing-code margin, 40 samples (%) | ladder |  | 20.00 |  | at least 0 |
| The same at 1.0 V, 40 samples (%) | ladder |  | 20.10 |  | at least 0 (stretch) |
| Sigma/mean of w2/w1, 40 samples | ladder |  | 0.0172 |  | at most 0.031 (project) |
| LSB branch beyond 5 UT at ff, 1.08 V, 85 C (mV) | ladder |  |  | 58.70 | above 0 (project) |
| Dump side of the LSB branch at ff, 1.08 V, 85 C (mV) | ladder |  |  | 60.40 | above 0 (project) |
| Comparator offset sigma, 40 samples (mV) | cmp | 1.67 | 0.96 |  | at most 2.33 (project) |
| Threshold over 40 samples (mV) | pkdet | 398.4 to 417.2 | 398.4 to 414.1 |  | 360 to 440 (project) |
| Logic bench failures, 166 cases | logic | 0 |  |  | 0 |
| Unknown outputs after reset | logic | 0 |  |  | 0 |
| Route violations | flow | 0 |  |  | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | flow | 199.9 |  |  | at least 0 |
| Worst hold slack, slow and fast, 5 % derate (ns) | flow | 0.114 |  |  | at least 0 |

The threshold amplitude is the middle of a 4.9 mV bracket of a rising
staircase, so equal values at three corners mean only that the threshold
fell in the same bracket. The top bench measures the frequency at 15.9884
to 15.9895 MHz, about 0.08 % below the loaded crystal frequency, which is the
frequency warping of the trapezoidal step of 1 ns that the crystal runs
use. The searched code lies within one LSB of the model's own best code at
every corner, and READY comes at 6.38 to 7.00 ms on the model; over the whole
code range the logic bench's replay reads READY at 12.2 ms at worst (REMXO
design failures, section 1.48), which stays open.

### 1.1 Drawn cells

The core transistor, the mirror and the ladder are drawn by
layout/remxo_layout.py from the kit's PCells. Each has a configuration of
kind analog with DRC, LVS, extraction and one row on that block alone,
and the ladder's holds the planted layout fault (a unit left off the gate
strap, which LVS must catch). The area, DRC, LVS and own-row figures below
come from the same CI run; the wiring capacitance is that of the sign-off
run of revision d534574, as the drawn cells have not changed since.

| Cell | Area (um2) | Wiring (fF) | DRC | LVS | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| remxo_core_fet | 85.1 | 7.6 | 0 errors | match | gm at 150 uA, VDS 0.55 V (mS), at least 1.62 | 2.22 | 2.48 | 2.07 |
| remxo_mirror | 1814.6 | 186.8 | 0 errors | match | K = 4 ratio error at equal VDS (%), at most 2 | 0.03 | 0.00 | 1.01 |
| remxo_ladder | 13662.7 | 854.8 | 0 errors | match | no-missing-code margin of the ladder alone (%), at least 0 | 24.2 | 24.8 | 24.8 |

The planted layout fault was caught by LVS in the same run. The layout
pictures below are made by `make layout-png` from the GDS.

![core transistor](doc/img/remxo_core_fet.png)
![mirror](doc/img/remxo_mirror.png)
![ladder](doc/img/remxo_ladder.png)

### 1.2 Run time

The table below gives each bench's time a corner, in minutes, in the
clean-clone CI run of revision 4bf9503, whose benches are those of this
revision, on the 8 cores of an otherwise idle machine, with every bench of
the run sharing them. The command benches print the CPU time of their ngspice
runs and their wall time. For the decks the wall time of each run comes
from the times of its files, summed over the mismatch samples. A bench
must finish within a third of its time-out.

| Bench | Kind | tt | ss_cold | ff_hot | Time-out (min) | Within a third |
|---|---|---|---|---|---|---|
| top | command, 3 workers | 26.3 CPU, 23.6 wall | 26.3 CPU, 23.8 wall | 26.2 CPU, 23.7 wall | 45 | no |
| model | command, up to 3 workers | 18.4 CPU, 17.8 wall | 18.7 CPU, 17.1 wall | 18.8 CPU, 17.3 wall | 45 | no |
| model_trials | command, 3 workers | 3.0 CPU, 2.7 wall | 3.0 CPU, 2.7 wall | 2.9 CPU, 2.6 wall | 30 | yes |
| noise | command | 0.3 CPU | 0.5 CPU | 0.3 CPU | 30 | yes |
| core | deck | 4.9 wall | 5.1 wall | 9.3 wall | 30 | yes |
| macro | deck | 4.1 wall | 3.3 wall | 3.1 wall | 30 | yes |
| squarer | deck | 0.2 wall | 0.2 wall | 0.2 wall | 30 | yes |
| ladder | deck, 41 runs at ss_cold and 41 at 1.0 V | 0.3 wall | 14.4 and 11.7 wall | 0.35 and 0.35 wall | 30 a run | yes |
| cmp | deck, 41 runs at tt and ss_cold | 8.7 wall | 9.5 wall | 0.2 wall | 30 a run | yes |
| pkdet | deck, 40 runs | 15.6 wall | 16.0 wall | | 30 a run | yes |

The logic bench and the flow print no time of their own and were not
timed in that run. The whole `.ci/run` took 39.8 minutes wall and 263 CPU minutes on 8
cores, over the 30 minutes that CI aims at. Its longest path is the top
bench, whose sequential warm-started search takes about 8 of its 24
minutes, and the model bench, whose 9 ms start-up run at 1 ns follows the
fits, the trials and the LOAD run.

### 1.3 Open items

Every row of the specification that is not met yet, and every part and
finding not built yet, is listed with its reason in `signoff/pending`,
which CI prints. These are the whole macro's reading below target at
ff_hot, where the comparator's output rises in its reset phase (REMXO
design failures, section 1.50), the comparator's offset sigma at ff_hot
(3.08 mV over 40 samples, outside the row's corners), the worst start-up
over the code range (12.2 ms in the logic bench's replay), the wall time
of the top and model benches and of the whole CI run, the phase-noise
stretch row (-134.8 to -135.0 dBc/Hz against -140, an estimate from
.noise), misses at four corner crossings (the squarer's loop margin of
44.7 deg at ss, 1.08 V, 85 C with wcs passives and 37.8 deg at ss, 1.08 V,
-40 C with bcs passives, and the core bench's settling guard at two
crossings), and the
core transistor's straps and the matching details of the drawn ladder and
mirror, which the drawing of the remaining cells will mend.

The verdict of the clean-clone run of revision 7dfc037 was `SIGNOFF OPEN`
for signoff/remxo.toml: lock passed, the spec check passed 58 of its 59
items with the one failing row (macro_reads_below at ff_hot) pending, and
the three planted faults were caught (the swapped comparator fails
macro_reads_above, the detector's divider at half length fails
model_balance, and the LSB kept on a vote above fails logic_bench). The
three drawn cells' configurations gave `SIGNOFF PASS`, the ladder's planted
layout fault caught by LVS. The whole `.ci/run` exited 0 after 42.6
minutes (280 CPU minutes); a short run of the short model bench at tt
shared the machine for 3 minutes of it. Its figures equal those of the
clean-clone run of revision 4bf9503 row for row, which ran on an idle
machine and exited 2 on the same macro row before it was listed. No
release is cut while rows stand in signoff/pending.

## 2 Use

The whole circuit runs at the typical corner with

    make sim-top

and every test, the measurement library's and the sign-off, runs with

    make test

`make sim-BENCH CORNER=ss_cold` runs one block bench at one corner. Three
longer runs stay outside CI, and their figures are recorded in doc/:
`make crossings` runs the block benches at the corner crossings (REMXO
corner crossings), `make hunting` runs the crystal for 500 us on
transistors at the searched code of ss_cold and ff_hot (REMXO envelope
hunting), and `make reference-range` runs the top bench at the ends of
IREF and VREF (REMXO corner crossings). `make layout-png` redraws the layout
pictures, and `make plots` redraws the datasheet's plots from the last
sign-off run (`make plots PLOTS_RUN=1` runs both model benches at tt, the
short one with its balance sweep, first).

## 3 Tools

The sign-off command `signoff` is a tool that the project needs. It is
installed on the chip machine and is not part of this repository. It runs
the benches at the corners of the locked limits file, holds every figure to
the specification, checks the drawn cells' DRC and LVS, simulates their
extracted netlists, and plants the faults of the configurations in
signoff/. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The simulations use ngspice 45 with the kit's OSDI models. The Verilog-A
model is compiled by OpenVAF. The logic runs in ngspice through d_cosim,
with Icarus Verilog on the transistor benches and a Verilator build (made by
ngspice's vlnggen) on the model's long runs, and its self-checking bench and
reset test run in Icarus. The logic goes through the kit's stock
OpenROAD-flow-scripts (Yosys and OpenROAD) by flow/run.py. The layout is
drawn by KLayout's Python module from the kit's PCells. The library needs
Python 3 with NumPy, pytest for its tests and Matplotlib for the datasheet's
plots (`requirements.txt`), and installs with `python3 -m pip install .`.
`.ci/run` installs what a fresh machine lacks, installs the library and runs
`make test`.

## 4 Repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block, and remxo_top |
| benches/ | ngspice decks and the whole-circuit command bench |
| layout/ | the klayout.db script that draws the core transistor, mirror and ladder |
| rtl/ | remxo_ctrl, its d_cosim wrapper and build rules |
| model/ | the Verilog-A core and servo, and their OpenVAF build rules |
| flow/ | the OpenROAD flow script, its settings and constraints |
| remxo/ | measurement library and model fits |
| tests/ | library tests, planted faults |
| signoff/ | sign-off configurations, locked limits, pending list |
| crossings/ | corner crossings for `make crossings` |
| doc/ | datasheet, review findings, design failures, crossings, plots and their generator |
