# kazclk

kazclk is a fractional-N clock generator IP on SKY130 for the core clock of a
many-core accelerator. A 50 MHz reference locks a three-stage ring oscillator
from 450 to 900 MHz, and a post-divider of 1, 2, 4 or 8 gives 56.25 to
900 MHz. N.F runs from 9.0 to 18.0 with a 16-bit fraction. The loop is a
bang-bang PLL whose digital-to-time converter (DTC) cancels the fractional
residue. Its 12-bit fine tuning word is a 6-bit DAC code plus one extra DAC
unit, which a second-order delta-sigma modulator dithers at 50 MHz with the
word's six low bits.

## 1. Block diagram

```
 ref_in -> refbuf -> dtc -------------------> bbpd <----+------- div <--+
  (50 ohm)    |       ^ code[8:0]              | sign   | div_clk ^     |
              |ref_clk|                        v        v modulus |     |
              |       |                                   restart |     |
              +--> logic (50 MHz): sequencer, searches, accumulator,   |
                        DTC map, LMS, PI filter, DSM, lock, registers  |
                         | dac[5:0] + dither     | band[3:0]           |
                         v                       v                     |
           bias -> dac + RC filter -> ldo -> VREG -> ring -> level shift +-> outbuf -> clk_out
```

Each analog block is one hand-written ngspice subcircuit in `circuits/`, and
`circuits/kazclk.sp` connects them with the kit buffers that carry every logic
output into the analog blocks and the reference clock, the detector's sign
and the divider output out to the logic. The DAC's reference has no path
from the supply: a flat level times a resistor ratio plus the DAC current into the
same output resistor. The logic is synthesisable SystemVerilog in `rtl/`. It
starts the loop itself: bias and LDO waits, a binary band search and a
counting DAC search by divider-edge counts, a trim of the DTC's step and LMS
training of the DTC gain, bang-bang lock through five gears, lock and loss-of-lock detection, and
standby and wake. The register map, the gear table, the modulator and the
lock rules are given in the logic registers document. The phase-domain model
(`kazclk/model.py`), its Python twin of the logic (`kazclk/twin.py`), the
measurement code and the loop benches are in `kazclk/`.

The analog top `kazclk` and the logic `kazclk_logic` are joined by the pins
in the following table. The logic's other ports (rst_n, the register
interface reg_we, reg_addr, reg_wdata and reg_rdata, and the status outputs
fine_word, gear, lock and cal_fail) face the host.

| Pin of `kazclk` | Direction at `kazclk` | Port of `kazclk_logic` | Function |
|---|---|---|---|
| ref_in | in | | 50 MHz reference, from a 50 ohm source |
| clk_out | out | | clock output after the post-divider |
| ref_clk | out | clk_ref | buffered reference, the logic's clock (clkbuf_4) |
| bbpd_sign | out | bbpd_q | detector decision, high for an early divider edge (buf_2) |
| div_clk | out | div_clk | divider output, the clock of the edge counter (clkbuf_2) |
| div_p4 to div_p0 | in | div_p | divider modulus |
| div_rst | in | div_rst | divider restart |
| dtc_c2 to dtc_c0 | in | dtc_c | DTC coarse tap |
| dtc_f5 to dtc_f0 | in | dtc_f | DTC fine load |
| dac_d5 to dac_d0 | in | dac_d | DAC code |
| dac_dith | in | dac_dith | extra DAC unit driven by the modulator |
| band3 to band0 | in | band | ring capacitor band |
| en_bias, en_ldo, en_dac, en_ring, en_dtc | in | en_bias to en_dtc | block enables |
| out_s1, out_s0 | in | out_s | post-divider select (1, 2, 4 or 8) |
| vdd, vss | supply | | 1.8 V supply and ground |

Every pin from the logic is 1.8 V CMOS and reaches its block through a kit
buffer inside `kazclk`. The join table of `kazclk/ports.py` holds the same
joins, the loop benches join the two by it, and the sign-off's bench `ports`
fails where a pin of the table is missing from `kazclk` (row
logic_ports_joined).

## 2. Loop technique

The proportional-integral bang-bang filter closes in gear 1 with its
integrator preset to the searched DAC code, and sums the detector's signs over
windows of 32 cycles. A window is balanced when its sign sum lies within +-4
of 32 and the sign changed at least three times in it (on the manual path,
which the transistor benches drive, the sign sum alone decides). A balanced
window moves the filter one gear on, and the integrator enters the next gear
at the window's mean of the whole fine word, integral and proportional parts
together, which over a balanced window is the lock word. The five gears are
listed in the following table.

| Gear | Kp (fine LSB) | Ki (1/64 fine LSB a cycle) | Use |
|---|---|---|---|
| 1 | 32 | 112 | acquisition from up to one DAC unit of error |
| 2 | 16 | 56 | settling |
| 3 | 8 | 28 | settling |
| 4 | 4 | 14 | settling, and the return from the last gear |
| 5 | 2 | 4 | tracking |

Ki times the loop latency D stays at most Kp/4 in every gear for D up to
4.57 cycles. D is 3 to 4.2 cycles over DAC filter poles of 5 to 8 MHz, and
the model bench prints it at its corner with the margin of each gear. A
balanced window leaves at most a quarter of the next gear's Kp as frequency
error, because Kp halves each gear. A run of 32 equal signs in the last gear
steps the filter back to gear 4, whether or not lock is asserted, and each
further 16 equal signs of the same run step it back one more gear, down to
gear 1. After LMS training, from the first balanced window of gear 4 on,
the DTC gain is steered by 1/8 of its LSB on every cycle whose residue
moves.

The DTC map places a code at tap x step + fine load, and the step must equal
the coarse tap in fine loads, which moves with process and temperature (35,
28 and 47 at tt, ss and ff in the model bench's fits of the schematic DTC,
CI rehearsal of b393c92). The logic trims it itself in
the first 384 closed cycles of each start, from DTC_STEP (40 at reset). On
some cycles it borrows a code: the same linear code one tap down with the
step added to its fine load, which differs from the code itself by the step
less the true tap. Where a borrowed code and a plain code of the same tap,
up to eight cycles apart, got different detector signs, the borrowed code's
sign moves the step, by one load, then a quarter, then a sixteenth; the
model's cold starts ended at 35, 29 and 47 (design notes 6.20). LMS
training of the gain waits for the trim, and STEP_USED (0x11) reads the
step in use. The manual path, which the transistor benches drive, uses
DTC_STEP as written.

The six high bits of the fine word are the DAC code, and the six low bits L
drive one extra DAC unit through one second-order modulator. With e1 and e2
its last two errors, it forms `v = L + floor((3 e1 - e2) / 2)` and turns the
unit on when `v >= 32`. Its noise transfer is `(1 - z^-1)(1 - z^-1/2)`, and
its errors stay within one unit. Near the unit's edges, where the
integrator's low bits lie below 12 or above 51, the word is offset by +24
and -24 LSB on alternate cycles so that the unit does not emit lone pulses.
The offset is turned off again when the low bits lie between 20 and 43. No
register selects another transfer. The DOUBLE_ZERO register bit and the
damped choice of earlier revisions were removed, and every bench runs this
modulator, the settling run and the run on transistors alone included.

Lock is asserted when the filter is in the last gear, LMS has trained, a
256-cycle count of divider edges from the entry into the last gear reads
256 +-1, and the sign sum of each 64-cycle part of that window lies within
+-24. LMS training starts when the step trim ends, in whatever gear the
filter is, and the signs of its training periods and of borrowed codes stay out of the gear
and lock sums, so the lock count runs beside training. Lock is lost on a run of equal signs that goes on for 64 signs in
gear 1, on a count off by 2 or more, or with the integrator at its clamp. A
loss restarts the band search and clears the calibrated state, so a standby
entered during that search wakes through a whole search. In the model a
step of the ring frequency of +-1,500 ppm in lock (a 50 mV supply step) is
ridden through without a search (model runs of 22 December 2026, design
notes 6.12). The reasons for these rules are in the
design notes (6.9, 6.11 to 6.17) and the design review (sections 3 and 4).

At cold start the logic enables the bias, then the DAC and the LDO 128
cycles later, whose filters a timed start-up boost charges, and searches
after LDO_WAIT x 16 cycles (160 at reset). The band search counts 32-cycle
windows and chooses between the last band and its neighbour on 64-cycle
counts, and the DAC search counts 256 cycles at codes 16 and 48 and
interpolates. Standby turns off the ring, the LDO and the DTC, keeps the bias
and the DAC's reference running, and re-centres a held code outside 8 to
55. A wake waits WAKE_WAIT x 16 cycles (32 at reset) for the LDO, counts
256 cycles at the held code and corrects it (`doc/registers.rst`).

## 3. Results

Every figure that is not met, and every part of the specification not built
yet, is listed in `signoff/pending`, which CI prints with its reason. The
table below gives the figures of `.ci/run` on a fresh clone of revision
678d769 with an empty HOME (24 December 2026), which ended SIGNOFF OPEN with
exit 0 in 4,210 s, every failed item on the pending list, the three planted
faults caught, a sign-off CPU time of 499.2 minutes, and the run on
transistors alone at 56 to 62 % of its time-out at each corner. Rows whose
run names the CI rehearsal of bb4c6ef come from that rehearsal (24
December 2026, fresh clone, empty HOME), whose model and logic benches
finished but which ended SIGNOFF FAIL after 8,126 s because the run on
transistors alone at tt and ff passed its time-out (pending,
bench_time_margin). Rows whose run names the CI rehearsal of 6322dde come
from that rehearsal (25 December 2026, fresh clone, empty HOME), which
ended SIGNOFF OPEN with exit 0 in 3,005 s, every failed item on the
pending list, the three planted faults caught and a sign-off CPU time of
349.5 minutes. The design
notes section in brackets gives the setup of each run. No layout has been
drawn yet, so every figure comes from the schematic or from the model on
schematic block simulations.

| Row | Limit | tt | ss | ff | Run (design notes section) | Source |
|---|---|---|---|---|---|---|
| ring_fmin | at most 450 MHz | 262.47 | 272.33 | 265.37 | tuning bench, every band at codes 4 and 59, CI rehearsal of 678d769 (7.1); the range holds at tt, ss and ff and misses 450 MHz at fast_hot_low (pending, crossings:ring_range, 7.14) | schematic |
| ring_fmax | at least 900 MHz | 1500.76 | 1572.13 | 1504.22 | tuning bench, CI rehearsal of 678d769 (7.1); the range holds at tt, ss and ff and misses 900 MHz at slow_cold (pending, crossings:ring_range, 7.14) | schematic |
| band_overlap | at least 10 % | 36.25 | 23.47 | 47.29 | tuning bench, CI rehearsal of 678d769 (7.1) | schematic |
| supply_pushing | at most 30 ppm/mV | 24.90 | 8.33 | 28.86 | tuning bench, CI rehearsal of 678d769 (3.5.9, 7.14.3) | schematic |
| dtc_span | at least 2.45 ns | 3.625 | 4.418 | 2.978 | DTC bench, all 512 codes, CI rehearsal of 678d769 (7.2, 7.14.2) | schematic |
| dtc_fine_cover | at least 1.0 | 1.770 | 2.228 | 1.311 | DTC bench, CI rehearsal of 678d769 (7.14.2) | schematic |
| dtc_inl | at most 12 ps | 3.56, samples 6.81 to 19.12 (pending) | 6.18 | 6.35 | DTC bench, ten mismatch samples at tt on the mapped codes, CI rehearsal of 678d769 (7.2, 7.14.2) | schematic |
| dtc_carry_dnl | at most 1.0 LSB | 0.22 | 0.16 | 0.73 | short DTC bench `dtccarry`, fine codes 0, 31, 32 and 63 at every tap, CI rehearsal of 678d769 (7.11) | schematic |
| div_alternation | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states, held 2/3 cells, CI rehearsal of 678d769 (3.2, 7.14.1) | schematic |
| div_loop_modulus | 0 wrong periods | 0 | 0 | 0 | divider bench from two start states, CI rehearsal of 678d769 (3.2, 7.14.1) | schematic |
| lock_typical | at least 20 locked cycles at tt | 233 | | | settling run, five gears, 360 cycles, CI rehearsal of 678d769 (4.14) | transistor core, behavioural ring and divider fitted to schematic benches |
| lock_corners | at least 20 locked cycles | 233 | 242 | 157 | as lock_typical, three corners (4.14) | as lock_typical |
| model_agreement | at most 20 % | 36.70 (pending) | 51.93 (pending) | 36.29 (pending) | settling run against the model driven by its decisions, CI rehearsal of 678d769 (4.14, 7.6) | as lock_typical, and the model |
| count_check | 0 wrong divider periods | 0 | 0 | 0 | run on transistors alone, five gears, CI rehearsal of 678d769 (5.1, 5.7) | schematic, whole deck |
| sign_check | 0 wrong decisions | 0 | 0 | 0 | run on transistors alone, CI rehearsal of 678d769 (5.1, 5.7) | schematic, whole deck |
| det_jitter | at most 40 ps pp | 20.71 | 18.19 | 24.88 | run on transistors alone, its own window of the last 20 whole cycles, CI rehearsal of 678d769 (5.1, 5.7, 5.9); the model's worst window misses 40 ps at tt and ff (47.69 and 58.64 ps in `signoff sim` of 967f64c, pending, low_bit_jitter, 7.12, 6.23) | schematic, whole deck |
| replay_difference | at most 8 ps | 2.00 | 0.10 | 0.95 | model replayed with the decisions of the run on transistors alone, same window, CI rehearsal of 678d769 (5.1) | schematic and model |
| ref_spur | at most -32 dBc | -58.28 | -56.37 | -57.10 | run on transistors alone, CI rehearsal of 678d769 (5.1) | schematic, whole deck |
| frac_spur | at most -30 dBc | -32.60 | -29.44 (pending) | -29.72 (pending) | model bench, 18 fraction words from cold starts with DTC_GAIN and DTC_STEP at their resets, the step trim with the gain following it, five gears, LMS tracking step of 1/8 LSB, `signoff sim` of 967f64c; -31.94, -27.82 and -30.22 with the logic before it (6.11, 6.20 to 6.23, 7.5, 7.9) | model with the schematic DTC's table and the DAC's simulated levels |
| frac_spur_stretch | at most -35 dBc | -32.60 | -29.44 | -29.72 | as frac_spur (7.5) | as frac_spur |
| random_jitter | at most 18 ps rms | 12.40 | 11.71 | 14.13 | model bench at 900 MHz, `signoff sim` of 967f64c (7.4) | estimate from `.noise` and impulse sensitivity of the schematic |
| random_jitter_stretch | at most 14 ps rms | 12.40 | 11.71 | 14.13 | as random_jitter (7.4) | as random_jitter |
| cold_lock | at most 50 us | 42.24 | 42.96 | 42.24 | model bench at N.F = 17.25 from DTC_GAIN and DTC_STEP at their resets, start-up boost, the sequence of 6.13 to 6.17 and the step trim, `signoff sim` of 967f64c; from other start states one start at ff locks later than 50 us (near_half_lock, pending cold_lock_words, 6.23) | model with its twin of the logic, parameters and start-up transient simulated from the schematic at the corner |
| relock | at most 20 us | 17.78 | 20.34 (pending) | 18.42 | model bench, ring 1 % off at wake, wake wait 32 cycles, one standby moment, `signoff sim` of 967f64c; 18.42 at ss before the gain and step trained right at 17.25; other standby moments read longer (pending, relock_moments, 6.19, 6.20, 6.23) | as cold_lock |
| model_tie | at most 32 ps | 47.69 (pending) | 26.83 | 58.64 (pending) | long low-bit sweep with the continuous offset law, `signoff sim` of 967f64c (7.10, 7.12, 6.23) | model with the DAC's simulated levels |
| model_lock_failures | 0 failed cold starts | 0 | 0 | 0 | robustness sweep, 8 ratios from 9.0 to 18.0 and 8 start states, DTC_GAIN and DTC_STEP at their resets, `signoff sim` of 967f64c; slowest lock 43.18, 45.50 and 44.80 us (6.9, 6.21 to 6.23) | model with its twin of the logic |
| near_integer_lock (project row) | 0 starts without lock | 0 | 0 | 0 | model bench, N.F = 17 + 0x0100, 17 + 0xFE00, 17 + 0xFF00 and 13 + 0xFF00 from the robustness sweep's 8 start states, DTC_GAIN and DTC_STEP at their resets, `signoff sim` of 967f64c; slowest lock 43.32, 43.44 and 42.24 us (6.22, 6.23) | model with its twin of the logic |
| near_half_lock (project row) | 0 starts without lock or later than 50 us | 0 | 0 | 1 (pending) | model bench, N.F = 9 + 0x7E00, 9 + 0x7F00, 9 + 0x8080, 17 + 0x8080, 17 + 0x8100 and 9 + 0x0100 from the robustness sweep's 8 start states, DTC_GAIN and DTC_STEP at their resets, `signoff sim` of 967f64c; 9, 13 and 32 with the logic before it; slowest lock 43.82, 45.64 and 54.46 us (6.23) | model with its twin of the logic |
| logic_bench | 0 failed checks | 0, and 6 in the 2 listed cases | | | logic bench, 28 cases, DTC_GAIN at its reset except in the LMS cases, `signoff sim` of 967f64c (6.10, 6.16, 6.17, 6.20 to 6.23) | RTL in Icarus around the model at tt |
| logic_reset | 0 unknown outputs | 0 | | | reset test, CI rehearsal of 678d769 (6) | RTL in Icarus |
| power | at most 28 mW at tt | 11.54 | | | power bench, N.F = 18.0, post-divider 1, 200 fF, started in lock, CI rehearsal of dbe97a9 (7.13, 6.23) | schematic, whole deck (9.11 mW), and OpenSTA on the synthesised logic (2.43 mW, 7,679 cells) |
| vreg_start (project row) | at most 4.0 us | 3.28 | 3.74 | 3.25 | start-up bench, VREG within half a DAC unit after en_dac, CI rehearsal of 678d769 (3.5.10, 3.5.13) | schematic |
| frac_words_locked (project row) | 0 words | 0 | 0 | 0 | model bench, the 18 words of frac_spur with DTC_GAIN and DTC_STEP as the chip holds them, `signoff sim` of 967f64c (6.20 to 6.23) | model with its twin of the logic |
| logic_ports_joined (project row) | 0 unjoined bits | 0 | | | join check of the logic's ports and the analog top's pins, CI rehearsal of 678d769 (1.10) | RTL and the analog top's netlist |
| div_edge_count (project row) | 0 cycles | 0 | 0 | 0 | logic's edge counter against the divider edges at div_clk in the run on transistors alone, CI rehearsal of 678d769 (1.10) | schematic, whole deck |

The stretch rows gate nothing. The fractional spur meets -35 dBc at no
corner, and random jitter meets 14 ps at tt and ss but not at ff. The plots
in `doc/plots/` were drawn from the CI rehearsal of revision 9f7dbbe:
`tuning_curves.png` (`make plot-tuning`), `phase_noise_tt.png`
(`make plot-noise`, an estimate), `lock_transient_tt.png` (`make plot-lock`,
the settling run at tt) and `tie_locked_tt.png` (`make plot-tie`, the run on
transistors alone at tt). `low_bit_jitter_tt.png` (`make plot-spur`, the
long low-bit sweep and the fraction words of the model at tt) was redrawn
from the model parameters of the rehearsal of revision 788b02c. None of the
plots was redrawn after the circuit and sequence changes of revision
7c49e61 or the divider output pin of revision 9c35d61, whose figures in the
table differ from those plotted (for example 233 locked cycles of the
settling run at tt against 153).

The loop is checked in the two runs that the specification allows in place
of one acquisition on transistors:

- the settling run (bench `loop`) keeps the reference buffer, DTC, detector,
  bias, DAC, filter and LDO on transistors and closes the loop at
  N.F = 17.25 around a ring and divider fitted on transistors at its corner.
  It starts from a phase step of 100 to 300 ps, runs 360 cycles through the
  five gears and fails when the last gear holds fewer than 25 of them;
- the run on transistors alone (bench `locked`) starts the whole deck within
  20 ps of the detector's trip point and about one fine LSB of lock, in the
  last gear, and runs 25 closed cycles at 200 time steps a ring cycle. It
  replays the model with its own logic pins from the same start and prints
  the TIE difference (`replay_difference_ps`), which row replay_difference
  holds to 8 ps. The logic's edge counter, clocked from the top's div_clk
  pin, must advance with the divider edges in every closed cycle (row
  div_edge_count).

The schematics carry junction areas and estimated wire loads. With the five
gears and the product's modulator the settling run entered gear 5 at closed
cycle 160, 192 and 224 and held 233, 242 and 157 locked cycles at tt, ss and
ff (CI rehearsal of 678d769). The gear hand-overs are slow under the +-4
balance rule, because they
wait for a window aligned with the 19 to 22 cycle limit cycle of gears 1 and
2, so the run lasts 360 cycles (design notes 4.14). The run on transistors
alone held its 25 closed cycles locked at every corner. It takes a second
still reading at the DAC code where the first estimate of the lock word
falls, so that the two readings bracket the word across a code's DNL
(design notes 5.6 and 5.7).

The model bench simulates the block figures it needs at its corner (the DAC
window and the DAC's level at each of its 64 codes with the dither unit at
that code, the DTC's whole delay table, the ring at every band, the detector
trip point, the start-up of bias, DAC and LDO, and the noise of the ring, the
VREG path and the reference-side blocks). It runs the model with the twin of
the logic, whose cycle-by-cycle agreement with the RTL is tested on one
shared case, and prints the loop latency and the Ki times D margin of each
gear. At N.F = 17.25 from the chip's resets its cold lock meets 50 us at
every corner with the start-up boost and the sequence of design notes 6.13
to 6.17; over the near-half row's 48 starts one at ff locks after 54.46 us,
and over 208 starts a corner in scratch runs one at ss and one at ff lock
later than 50 us (design notes 6.23). Its relock misses 20 us at ss at the
bench's standby moment, where the gears after the wake run long: the wake
count resolves one divider edge, and over 24 standby moments 10 of 48 wakes
read above 20 us there (design notes 6.19, 6.20 and 6.23). Its worst
20-cycle TIE over the long low-bit sweep misses 32 ps at tt and ff (design
notes 7.10 and 6.23). The design notes give every block's
figures, each design failure with its cause and fix, and the CPU time of
every long run.

The power bench (bench `power`, tt only) runs the whole transistor deck at
N.F = 18.0 with post-divider 1 and 200 fF, started in lock as the run on
transistors alone is, averages each block's supply power over whole
reference cycles, and adds the logic's power from OpenSTA on the logic
synthesised to sky130_fd_sc_hd with the switching activity of a gate-level
logic bench run in lock (design notes 7.13). The start-up bench (bench
`startup`) starts bias, DAC and LDO with the sequencer's timing, and its
cold-start figure is row vreg_start, which the planted fault
`dac_boost_off` moves. The block benches were also run once, outside CI, at
four corner crossings (`make crossings`, design notes 7.14); what they found
and what was mended is listed there, and what still misses is in
`signoff/pending`.

## 4. Use

The project needs these tools of this machine: ngspice with XSPICE and
d_cosim, Icarus Verilog, Yosys for the join check and, with OpenSTA
(`sta`), for the logic's share of the power, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the
sign-off command. cocotb and the Python packages come from PyPI. Two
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
the IP is not signed off.

CI (`.ci/run`) installs its packages and runs `make test`. When that passes,
it prints the sign-off's CPU time and the wall time of each bench's longest
run as a share of its time-out (`make runtime`), then `signoff/pending`.
However the run ends, it prints the failed items that are not on the pending
list and its own wall time. It does not repeat failed items.

In the CI rehearsal of revision 678d769 on 8 cores the sign-off took 499.2
CPU minutes and CI 4,210 s of wall time in all. The longest runs were the
run on transistors alone, 3,030, 3,131 and 3,345 s of its 5,400 at ss, tt and
ff (56 to 62 %), then the settling run at ff and the power bench, 2,092 and
1,308 s of 4,500 and 2,400. Nothing else ran beside it. Rehearsals of the
same simulations on this machine have taken 3,470 to 4,210 s. The
rehearsal of revision bb4c6ef took 8,126 s and 837 CPU minutes on a host
that ran 1.7 to 3 times slower, and the run on transistors alone at tt and
ff did not finish within its time-out. These runs and the cost of each
bench are in the design notes (7.9).

Other targets:

| Target | What it runs |
|---|---|
| `make unit` | Python tests of the measurement code |
| `make rtl-check` | RTL testbenches and the reset test in Icarus |
| `make model CORNER=ss` | block fits, DAC levels, DTC table, noise benches and the phase-domain model at one corner (cold lock, relock, fractional spur, random jitter, low-bit sweep, robustness sweep) |
| `make logic` | the logic bench: reset test and closed-loop cases of the RTL around the model |
| `make block BENCH=ring CORNER=ss` | one bench of the sign-off configuration at one corner |
| `make loop CORNER=ss` | the settling run at one corner |
| `make locked CORNER=ss` | the run on transistors alone at one corner |
| `make plot-lock`, `make plot-tie` | the lock transient and TIE plots from the last tt runs |
| `make plot-tuning`, `make plot-noise`, `make plot-spur` | tuning curves, phase noise by source and low-bit jitter from the last sign-off run |
| `make dither-tie` | worst 20-cycle TIE of the open ring under the dither alone at every low-bit value and corner, from the last sign-off run's model parameters |
| `make loop-full CORNER=tt` | the whole transistor loop from a phase step, about an hour of one core; outside CI |
| `make power` | the whole deck at 900 MHz started in lock, with the logic's share from OpenSTA; also a bench of the sign-off at tt |
| `make crossings` | the block benches at the four corner crossings of `benches/crossings.toml`; outside CI |

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | analog blocks, one subcircuit a file, and the analog top |
| `rtl/` | loop logic and its Icarus testbenches |
| `benches/blocks/` | block benches, plain ngspice decks run by `signoff sim` or included by the command benches in `kazclk/` |
| `benches/loop/` | logic wrapper of the loop benches |
| `benches/crossings.toml` | configuration of the block benches at the corner crossings, run outside CI |
| `benches/logic/` | cocotb cases and harness of the logic bench |
| `kazclk/` | loop benches, fits, measurements and plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design notes, logic registers and plots |
| `tests/` | Python tests; self-written inputs in `tests/cases/`, the planted faults in `tests/faults/` |
