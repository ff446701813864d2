# kazclk

kazclk is a fractional-N clock generator IP on SKY130 for the core clock of a
many-core accelerator. A 50 MHz reference locks a three-stage ring oscillator
from 450 to 900 MHz, and a post-divider of 1, 2, 4 or 8 gives 56.25 to
900 MHz. N.F runs from 9.0 to 18.0 with a 16-bit fraction. The loop is a
bang-bang PLL whose digital-to-time converter (DTC) cancels the fractional
residue, and whose 12-bit fine tuning word is a 6-bit DAC plus one extra unit
dithered by a second-order delta-sigma modulator at 50 MHz.

## 1. Block diagram

```
 ref_in -> refbuf -> dtc -------------------> bbpd <------------ div <--+
  (50 ohm)    |       ^ code[8:0]              | sign    modulus ^      |
              |       |                        v         restart       |
              +--> logic (50 MHz): sequencer, searches, accumulator,   |
                        DTC map, LMS, PI filter, DSM, lock, registers  |
                         | dac[5:0] + dither     | band[3:0]           |
                         v                       v                     |
           bias -> dac + RC filter -> ldo -> VREG -> ring -> level shift +-> outbuf -> clk_out
```

Each analog block is one hand-written ngspice subcircuit in `circuits/`, and
`circuits/kazclk.sp` connects them with the kit buffers that carry every logic
output into the analog blocks. The DAC's reference has no path from the
supply: a flat level times a resistor ratio plus the DAC current into the
same output resistor. The logic is synthesisable SystemVerilog in `rtl/`,
with its register map in `doc/registers.rst`. It starts the loop itself: bias
and LDO waits, a binary band search and a counting DAC search by divider-edge
counts, LMS training of the DTC gain, bang-bang lock through three gears, lock
and loss-of-lock detection, and standby and wake. The phase-domain model
(`kazclk/model.py`), its Python twin of the logic (`kazclk/twin.py`),
the measurement code and the loop benches are in `kazclk/`.

## 2. Results

Every figure that is not met, and every part of the specification not built
yet, is listed in `signoff/pending`, which CI prints with its reason. The
table below gives the rows that have a bench, each with the run that made it
and its source. Every figure is from one `.ci/run` on a fresh clone of
revision f3f5b74 with an empty HOME, that is
`signoff run signoff/kazclk.toml`, which ended SIGNOFF OPEN with the planted
logic fault caught. The run on transistors alone gave the same figures in
`signoff sim` runs of the same logic (run L13). The design notes section in
brackets gives the setup of each run. No layout has been drawn yet.

| Row | Limit | tt | ss | ff | Run (design notes section) | Source |
|---|---|---|---|---|---|---|
| supply_pushing | at most 30 ppm/mV | 23.06 | 7.29 | 26.16 | tuning bench (3.5.9) | schematic |
| dtc_span | at least 2.45 ns | 3.502 | 4.322 | 2.874 | DTC bench (3.3.2) | schematic |
| dtc_fine_cover | at least 1.0 | 1.730 | 2.132 | 1.297 | DTC bench (3.3.2) | schematic |
| div_alternation | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states (3.2) | schematic |
| div_loop_modulus | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states (3.2) | schematic |
| lock_typical, lock_corners | at least 20 locked cycles | 42 | 68 | 0 (pending) | settling run, double-zero modulator (4.3, 6.7) | transistor core, behavioural ring and divider fitted to schematic benches |
| count_check | 0 wrong divider periods | 0 | 0 | 0 | run on transistors alone (5.3, 6.7) | schematic, whole deck |
| sign_check | 0 wrong decisions | 0 | 0 | 0 | run on transistors alone (5.3, 6.7) | schematic, whole deck |
| det_jitter | at most 40 ps pp | 28.29 | 14.24 | 28.14 | run on transistors alone (5.3, 6.7) | schematic, whole deck |
| ref_spur | at most -32 dBc | -68.75 | -57.13 | -60.02 | run on transistors alone (5.3, 6.7) | schematic, whole deck |
| cold_lock | at most 50 us | 66.04 (pending) | 128.76 (pending) | 64.76 (pending) | model bench (6.8) | model with its twin of the logic, parameters simulated from the schematic at the corner |
| relock | at most 20 us | 26.76 (pending) | 44.68 (pending) | 33.16 (pending) | model bench, ring 1 % off at wake (6.8) | as cold_lock |
| logic_bench | 0 failed checks | 0 | | | logic bench, 18 cases, one run (6) | RTL in Icarus around the model at tt |
| logic_reset | 0 unknown outputs | 0 | | | reset test, one run (6) | RTL in Icarus |

The schematics carry junction areas and estimated wire loads. The settling
run keeps every other block on transistors and fits its ring and divider at
the corner, inside the run, to schematic benches. Its outcome at ss and ff
is not robust: earlier revisions held 6 and 125 locked cycles there, and at
ff it now enters gear 3 a few fine LSB from the lock word and holds none
(design notes 4.3). It selects the double-zero dither modulator, because
with the product's damped one it does not lock at tt either (design notes
6.7). The run on transistors alone reads the ring at a still DAC code to
find the lock word, settles VREG at that word and starts its closed run
within 1 ps of the detector's trip point at every corner; every corner then
holds 25 locked cycles with no count or sign error. Its TIE was 56 ps at tt
with the double-zero modulator and is 28 ps with the damped one.

The model bench simulates the block figures it needs at its corner (DAC
window, DTC, ring at every band, detector trip point, and the start-up of
bias, DAC and LDO) and runs the model with the twin of the logic, whose
cycle-by-cycle agreement with the RTL is tested on one shared case. Its cold
lock and relock miss their limits at every corner, because the waits that
VREG needs and LMS training exceed the plan's budget (design notes 6.8).

The loop is checked in the two runs that the specification allows in place
of one acquisition on transistors:

- the settling run (bench `loop`) keeps the reference buffer, DTC, detector,
  bias, DAC, filter and LDO on transistors and closes the loop at
  N.F = 17.25 around a ring and divider fitted on transistors at its corner,
  from a 200 ps phase step through the three gears;
- the run on transistors alone (bench `locked`) starts the whole deck within
  20 ps of the detector's trip point and one fine LSB of lock, in gear 3, and
  runs 25 closed cycles at 200 time steps a ring cycle.

The lock transient of the settling run at tt is `doc/plots/lock_transient_tt.png`
(`make plot-lock`, revision 87a0583 with 68 locked cycles, before the
modulator changed), and the TIE of the run on transistors alone at tt is
`doc/plots/tie_locked_tt.png` (`make plot-tie`, from the CI run of revision
f3f5b74); each names the revision of its run. The design notes (`doc/design_notes.rst`) give every block's
figures, each design failure with its cause and fix, and the CPU time of
every long run.

## 3. Use

The project needs these tools of this machine: ngspice with XSPICE and
d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off command. cocotb and the Python packages come from PyPI. Two
commands set up a fresh machine and run the main job, the settling run of
the closed loop at the typical corner:

```
make setup
make loop CORNER=tt
```

The tests are run by one command, the Python tests, the RTL testbenches and
then the whole sign-off:

```
make test
```

`signoff run signoff/kazclk.toml` runs every bench at the three corners of
`signoff/kazclk.limits.toml` and judges each figure against the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list, so
the IP is not signed off. CI (`.ci/run`) installs its packages, runs
`make test`, prints `signoff/pending` and its own wall time.

The CI run of revision f3f5b74 took 3,076 s of wall time on 8 cores, above
the specification's aim of 30 minutes, because the run on transistors alone
takes 39.5 to 41.4 minutes a corner beside the other benches (2,370.6 to
2,480.4 CPU s, of which its closed run of 25 cycles at 200 time steps a ring
cycle takes 1,566.8 to 1,617.6 s), and its ff corner starts 3.7 minutes after
the others, when a slot frees. That is above the plan's 35 minutes of one
core a corner; alone, with two other corners beside it, the bench took 1,536
to 1,781 CPU s (run L12, design notes 5.3). Its time-out is 50 minutes,
because a CI host about 7 % slower than this machine stopped its ff corner
at the earlier 45 (design notes 5.3). In the same CI run the settling run
took 660 to 887 CPU s a corner, against the plan's 10 minutes, the model
bench 277 to 289 CPU s a corner and the logic bench 182 CPU s. A second CI
run, of revision addd07a (documents and a plot's footer changed), gave the
same figures in 2,340 s, its run on transistors alone taking 1,787 to 1,871
CPU s a corner, so the machine's speed varies by about a third from run to
run. After the verdict, CI repeats every failed item that is not on the
pending list.

Other targets:

| Target | What it runs |
|---|---|
| `make unit` | Python tests of the measurement code |
| `make rtl-check` | RTL testbenches and the reset test in Icarus |
| `make model CORNER=ss` | block fits and the phase-domain model at one corner (cold lock, relock) |
| `make logic` | the logic bench: reset test and closed-loop cases of the RTL around the model |
| `make block BENCH=ring CORNER=ss` | one bench of the sign-off configuration at one corner |
| `make loop CORNER=ss` | the settling run at one corner |
| `make locked CORNER=ss` | the run on transistors alone at one corner |
| `make plot-lock`, `make plot-tie` | the lock transient and TIE plots from the last tt runs |
| `make loop-full CORNER=tt` | the whole transistor loop from a phase step, about an hour of one core; outside CI |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | analog blocks, one subcircuit a file, and the analog top |
| `rtl/` | loop logic and its Icarus testbenches |
| `benches/blocks/` | block benches, plain ngspice decks run by `signoff sim` |
| `benches/loop/` | logic wrapper of the loop benches |
| `benches/logic/` | cocotb cases and harness of the logic bench |
| `kazclk/` | loop benches, fits, measurements and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | Python tests; self-written inputs in `tests/cases/`, the planted logic fault in `tests/faults/` |
