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
              +--> logic (50 MHz): accumulator, DTC map, PI filter, DSM,|
                        registers                                      |
                         | dac[5:0] + dither     | band[3:0]           |
                         v                       v                     |
           bias -> dac + RC filter -> ldo -> VREG -> ring -> level shift +-> outbuf -> clk_out
```

Each analog block is one hand-written ngspice subcircuit in `circuits/`, and
`circuits/kazclk.sp` connects them with the kit buffers that carry every logic
output into the analog blocks. The DAC's reference has no path from the
supply: a flat level times a resistor ratio plus the DAC current into the
same output resistor. The logic is synthesisable SystemVerilog in `rtl/`.
Python measurement code and the loop benches are in `kazclk/`.

## 2. Results

Every figure that is not met, and every part of the specification not built
yet, is listed in `signoff/pending`, which CI prints with its reason. The
table below gives the rows that have a bench, each with the run that made it
and its source. The figures of the block benches and of the settling run come
from one `.ci/run` on a fresh clone of revision 4d37480, that is
`signoff run signoff/kazclk.toml`; the figures of the run on transistors
alone come from `signoff sim` of revisions f8d90c9 and f6810be, because in
CI that run stops at its time limit. The design notes section in brackets gives the
setup of each run. No layout has been drawn yet, and no figure comes from the
model, which is not built.

| Row | Limit | tt | ss | ff | Run (design notes section) | Source |
|---|---|---|---|---|---|---|
| supply_pushing | at most 30 ppm/mV | 23.9 | 6.77 | 24.05 | tuning bench, CI (3.5) | schematic |
| dtc_span | at least 2.45 ns | 3.501 | 4.324 | 2.874 | DTC bench, CI (3.3.1) | schematic |
| dtc_fine_cover | at least 1.0 | 1.733 | 2.141 | 1.300 | DTC bench, CI (3.3.1) | schematic |
| div_alternation | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states, CI (3.2) | schematic |
| div_loop_modulus | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states, CI (3.2) | schematic |
| lock_typical, lock_corners | at least 20 locked cycles | 73 | 9 (pending) | 89 | settling run, CI (4.3) | transistor core, behavioural ring and divider fitted to schematic benches |
| count_check | 0 wrong divider periods | 0 | 0 | not measured | run on transistors alone, `make locked`, tt of f6810be, ss of f8d90c9 (5.3) | schematic, whole deck |
| sign_check | 0 wrong decisions | 1 (pending) | 0 | not measured | run on transistors alone, `make locked`, tt of f6810be, ss of f8d90c9 (5.3) | schematic, whole deck |
| det_jitter | at most 40 ps pp | no locked window | no locked window | not measured | run on transistors alone, `make locked`, tt of f6810be, ss of f8d90c9 (5.3) | schematic, whole deck |
| ref_spur | at most -32 dBc | no locked window | no locked window | not measured | run on transistors alone, `make locked`, tt of f6810be, ss of f8d90c9 (5.3) | schematic, whole deck |

The schematics carry junction areas and estimated wire loads. The settling
run keeps every other block on transistors and fits its ring and divider at
the corner, inside the run, to schematic benches. Its outcome is not yet
robust: revision 9a22ab8, with the same fits, held 91, 98 and 0 locked
cycles at tt, ss and ff, and at ss in CI the loop settled 20 to 50 ps below
the fitted trip point. The run on transistors alone
has finished its 25 closed cycles at ss (revision f8d90c9) and at tt
(revision f6810be, with the bench's limit raised to 90 minutes in a scratch
copy only). It started 11.3 and 12.7 fine LSB from the estimated lock, so
neither run gave a locked window for the TIE and the spur, and the tt run
counted one sign error whose cause is not traced yet. ff has not finished a
closed run. In CI every corner reaches its closed run, but one corner needs
about 73 minutes of one core, so the run stops at its 45-minute limit and its
four rows stay pending.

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
(`make plot-lock`), which names the revision of its run. `make plot-tie`
draws the TIE of the run on transistors alone at tt
(`doc/plots/tie_locked_tt.png`); that plot is not committed yet, because no
tt run has reached its closed cycles. The design notes (`doc/design_notes.rst`) give every block's
figures, each design failure with its cause and fix, and the CPU time of
every long run.

## 3. Use

The project needs these tools of this machine: ngspice with XSPICE and
d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off command. Two commands set up a fresh machine and run the main
job, the settling run of the closed loop at the typical corner:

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

The CI run of revision 4d37480 took 3,349 s of wall time (17,520 CPU s) on
8 cores, above the specification's aim of 30 minutes. The run on transistors
alone holds three cores for its 45-minute limit, and beside it the settling
run took 15 to 25 CPU minutes a corner in that run. In their own runs the
divider bench takes 14 to 16 CPU minutes a corner, the tuning bench 8 to 10,
and the DTC bench about 4 for each of its ten mismatch samples (design notes,
sections 3.2, 3.5 and 3.3.1).

Other targets:

| Target | What it runs |
|---|---|
| `make unit` | Python tests of the measurement code |
| `make rtl-check` | RTL loop testbench and reset test in Icarus |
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
| `kazclk/` | loop benches, fits, measurements and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | Python tests; self-written inputs in `tests/cases/` |
