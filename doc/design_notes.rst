=============================
kazclk design notes
=============================

Each note records a design failure met while building kazclk, with its cause
and its fix. Figures come from the schematic benches named in each note.

1. Loop bench and co-simulation
===============================

1.1 Logic port wider than 32 bits hangs ngspice
-----------------------------------------------

The logic wrapper first drove all 33 analog-side pins from one port. ngspice
stopped advancing time as soon as a bit above the 32nd changed. The d_cosim
bridge to Icarus carries a port as one 32-bit value. The pins now leave in two
ports of 17 and 16 bits.

1.2 Logic outputs read 0 at the operating point
-----------------------------------------------

d_cosim reports its outputs only once the transient starts, so the operating
point saw every enable low and every code at 0, and the bias filter then took
microseconds to start. The wrapper now drives the preset pins from time 0,
and the bench inverts each pin whose preset is 1 on both sides of the bridge,
so the operating point is the preset state.

1.3 Asynchronous reset never asserted
-------------------------------------

The wrapper's reset was declared with the value 0, which makes no falling
edge, so the registers stayed unknown. The reset now starts high and pulses
low.

1.4 One Icarus run per ngspice process
--------------------------------------

The behavioural bring-up first placed the DTC, divider and detector models in
a second d_cosim instance, and the second instance refused to start
("This VVP simulation has already run"). They are now compiled into the
logic's own simulation for the bring-up run.

1.5 Time reversal messages from the Icarus shim
-----------------------------------------------

When ngspice rejects a time step after Icarus has advanced, the shim prints
"Error: time reversal". The logic then sees an input up to that interval late.
The loop bench counts these messages, fails the run if any interval exceeds
100 ps, and removes them from the log before it looks for ngspice errors.

1.6 Transistor loop too slow for the planned budget
---------------------------------------------------

The first whole deck flattened to about 1,400 transistors and ran at about
49 CPU minutes per simulated microsecond at tt, against about 12 planned.
Without the logic's output bridges the same deck takes a third of the
iterations, because the 33 dac_bridge outputs of d_cosim force about 1,000
rejected time steps in 30 ns. The fixes were to shorten the open and probe
runs, to use kit buf_1 cells for the static logic pins, and to build the
largest blocks with fingered devices instead of repeated instances.

1.7 XSPICE forces the truncation-error tolerance to 1
-----------------------------------------------------

With any XSPICE device in the deck ngspice sets trtol to 1, and the whole
transistor deck then took about 2.5 times the iterations of the same deck
without the logic, with a third of its time steps rejected. The loop bench
sets ``xtrtol`` to 7, which restores the usual step control (1,540 accepted
and no rejected steps in 30 ns against 2,474 and 1,070).

1.8 VREG starts unloaded
------------------------

The operating point is solved with the ring disabled, so VREG starts at about
1.64 V and settles to its loaded value over about 200 ns after the ring
starts. The first open run measured the ring frequency and its gain while VREG
was still settling, and the gain came out four times too high. The open runs
now measure over the four cycles before the cycle at which the loop closes,
two open runs two DAC units apart run side by side, and the loop closes at the
tenth reference cycle.

1.9 Operating point of the whole deck
-------------------------------------

The operating point of the whole deck with the logic in d_cosim took from
two minutes to more than 25 minutes at the same corner, with gmin and source
stepping failing and restarting several times. The detector latch, the DTC
register and the divider's flops are bistable, and each flip of the detector
output makes XSPICE solve the operating point again. A shunt of 1e12 ohm on
every node (``rshunt``) let three stalled decks converge in about 40 s, but it
put the start-up windows of the bias and the DAC into a state that starved
the DAC (974 MHz and 4 kHz a fine LSB at tt in the CI run of that revision),
so it was removed. The stall is not solved, and a stalled run ends at the
bench's time limit.

A deck of the CI run of section 5 that had stalled for 15 minutes converged
in 14 s with ``gmin`` raised from 1e-12 to 1e-10 S, and its operating point
matched that of run 2 (vref 1.2018 V at code 31 against 1.2004 V at code 30,
the same DAC gate and sink voltages). The loop bench does not use it yet,
because no whole loop run with it has been made.

Starting the transient with ``uic`` from the operating point of the same deck
with the logic pins held by sources was tried and reverted. That operating
point converged in 120 s, but its bias start-up node sat at 7.3 V and the DAC
gate filter at a state that gave 990 MHz instead of 862 MHz.

1.10 Divider output not a pin of the analog top
-----------------------------------------------

The logic's edge counter clocks on its div_clk input and serves the band
search, the DAC search and the lock and loss-of-lock counts. The analog top
passed ref_clk and bbpd_sign out to the logic but kept the divider output as
an internal node, so a logic joined to the top by its pins had nothing to
drive div_clk. A cold start would then find no band and no code and never
assert lock, at every corner and ratio. The loop benches had tied div_clk
low and drove the manual path, and the model and its twin count divider
edges in Python, so no bench joined the two by their pins alone.

The core now drives pin div_clk from div_out through a clkbuf_2 with a
10 fF route estimate, so that the logic's input and route stay off the
detector's data input. The buffer adds 2.2 fF to div_out. The divider,
detector and DTC benches, the divider fit and the divider's noise deck
carry the same load. The loop benches join the logic to the top through the
join table of ``kazclk/ports.py``, with div_clk bridged into the logic
beside ref_clk and bbpd_sign, and the logic's cycle log holds the counter.

The bench ``ports`` compares the logic's analog-side ports, as Yosys reads
them, with the pins of ``kazclk`` through that table (row
logic_ports_joined). It read one unjoined bit (div_clk) on the netlist
before the fix and none after. The run on transistors alone compares the
counter's advance with the divider edges at div_clk in every closed cycle
(row div_edge_count). In the CI rehearsals of revisions 9c35d61 and
170cae5 it agreed in all 23 judged cycles at tt, ss and ff (schematic,
whole deck).

The buffer moved the schematic fits by a few picoseconds. The divider
delay of the settling run's fit went from 227.01 to 229.82 ps at ff and
from 360.29 to 363.97 ps at ss, and its trip point from 37.65 to 36.68 ps
at ss (revision e5fa290 rerun with ``signoff sim`` against the rehearsal of
revision 9c35d61). Rows that were held by less than their own spread moved
with them. The model's worst fractional spur at ff went from -30.46 to
-28.97 dBc at word 0x8000, whose spur reads -28.96 to -31.48 dBc over the
model's noise seeds 1 to 12 with the parameters of revision e5fa290 and
-27.49 to -34.33 dBc with the new ones (a divider delay 2.95 ps longer and
a trip point 0.01 ps earlier). Model agreement at ff went from 14.61 to
36.29 % (settling run against the model). Relock at ss went from 22.90 us
in the CI rehearsal of revision 7c49e61 to 19.06 us (model). The run on
transistors alone at ss lost its locked window through its still reading
(note 5.8).

2. Frequency plan
=================

2.1 Ring gain to VREG 2.7 times the plan
----------------------------------------

The ring bench measured 0.24 % of frequency per mV of VREG at tt (0.19 at ss,
0.31 at ff) against 0.09 % per mV assumed by the plan, because the ring runs
close to the PMOS threshold. With the first DAC window of 1.15 to 1.35 V one
DAC unit was 0.75 % of frequency. The DAC window was narrowed to about 80 mV
around 1.25 V so that the DAC span stays near 18 % of frequency.

2.2 VREG higher with the ring than with a resistor
--------------------------------------------------

The first DAC window was set with a resistor drawing 8 mA. With the ring,
which draws about 2.6 mA, VREG sat about 40 mV above vref, and the first
transistor loop ran at 981 MHz where 862.5 MHz was expected. The DAC window is
now set with the ring itself as the load (1.2102 V at code 0 and 1.2901 V at
code 64 at tt).

2.3 Fingered devices take the wrong model bin
---------------------------------------------

The kit picks a model bin by total width but evaluates it at the finger
width, so a 4-finger switch at ss stopped with a negative Pclm. The DAC's
switches are single wide fingers, and only its long current sinks are
fingered. Their simulated ratios carry a small binning error that an array of
identical fingers would not have.

3. Blocks
=========

3.1 Ring
--------

Pull-ups at twice the minimum length carried only 7 uA/um at 1.15 V, because
the PMOS threshold sits near the bottom of the VREG window, and the ring ran at
265 MHz. The pull-ups are at 0.15 um and the pull-downs at 0.3 um.

The first bank covered 298 MHz to 2.31 GHz at tt, which wasted the top bands.
A fixed 108 fF MIM on each node lowers every band by about 1.3.

A switched-off band element first left its MIM bottom plate floating. It swung
to -0.47 V and the switch junction conducted on every cycle. A small PMOS from
VREG now holds the plate of an element that is off.

3.1.1 Ring bench
~~~~~~~~~~~~~~~~

The ring bench is the bench ``ring`` of the sign-off configuration. Its ck
drives the output buffer and the six divider cells on ck, taken from the
divider netlist. With the whole divider as the load, gmin and source stepping
failed at every point and the transient fallback took about 100 CPU seconds a
point. The cause in the divider was not traced.

The stopped ring holds ck high, which leaves the output buffer's toggle
stages half way at the operating point, so every point needs gmin stepping
(about 1 CPU second). A start with ``uic`` from 0 V was tried and removed.
The band bank's off plates then charged through their small hold devices
during the measurement, and band 15 read 3.6 % slow at 1.35 V. Ring node a,
which charges through the 1 um enable pull-up, also delayed the start by
about 5 ns at ff.

The rise time of ck first came out negative, because the crossing counts of
the 10 % and 90 % levels differed after the start. The edges are now taken
around one chosen crossing of the midpoint.

Each band point runs 1 ns plus 10 cycles and each lock point 12 cycles. The
following figures come from the schematic, by ``signoff sim
signoff/kazclk.toml ring --corner X``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.15 V (MHz)
     - Band 15 at 1.35 V (MHz)
     - Gain at 862.5 MHz (%/mV)
     - Time points
     - CPU (min)
   * - tt
     - 215.6
     - 1706.6
     - 0.258
     - 21,769
     - 3.6
   * - ss
     - 200.5
     - 1491.1
     - 0.208
     - 21,415
     - 3.3
   * - ff
     - 239.0
     - 2000.8
     - 0.291
     - 22,408
     - 4.1

3.2 Divider
-----------

With the output of a plain Vaucher chain the last active cell took its swallow
decision before the boundary, so its extra period landed in the next count
(11/12, 15/16 and 23/24 gave 15/8, 11/20 and 31/16 in a behavioural model).
The count boundary is now the rise of the third cell's modulus output, and the
output is that edge retimed by the ring.

Taking the boundary from whichever cell was last active broke every change of
p4. One boundary serves both ranges, and the fourth cell's clock is stopped
while p4 is low only once its output is high, which is the state a count of 16
or more starts from. This is also the fix for the 15/16 alternation case of
the second review.

With the clocked PMOS at the supply end of the TSPC input stage, charge sharing
lost a cell's state about 10 ns into a reset hold. The clocked PMOS now sits
next to the stage-1 output in every flop.

The reset hold was first armed by a level and held a non-count state from the
operating point (first period 22, then 11). It is armed by a rising edge.

The first output flop sampled the chain's ripple one ring edge after the
boundary, which fails at ss and 1 GHz. It samples on the second edge.

The divider's hold is armed by a rising output edge while its reset is high.
In the loop bench the reset was high from the operating point, so the hold
was never reached, the divider ran on through the reset, and its first edge
after release came 3 ring cycles later instead of N. The loop then started
from a phase error of several ns. The bench now starts with the reset low and
raises it when the presets are in, which is the sequence the divider bench
checks.

At ss the divider bench passed when run outside signoff and failed under
signoff, where a seed option in the header took the operating point along
another path. The first 15/16 period was 36 ring cycles, and every later one
was counted wrong because the output had fallen out of step with the modulus
sequence. The same stall was reproduced at tt by holding the operating point
in one state: the fourth cell's out and swallow state high and mod3 low, with
r4 high and mod2 low while p4 is low. The fourth cell's clock stops at once
because its out is high, so mod3 stays low. With r4 high the third cell takes
mod3 as its modulus input and never raises mod2, so no boundary comes, the
register keeps r4 high and the reset hold is never armed. The chain moved
again only when p4 rose and released the fourth cell, and the first period
after the restart edge was 32 ring cycles (schematic, tt, the divider before
this change in a copy of the bench below).

The 2/3 cell now brings its three state nodes (q1b, q2b and modb) out as
ports. In the divider, while p4 is low and the fourth cell's out is high,
which is the condition that already stopped its clock, two minimum NMOS
devices pull q1b and modb low and one minimum PMOS pulls q2b high. Out and
mod3 are then high and the swallow state is low, the state a count of 16 or
more begins from. A fourth cell that powers up with out low runs on its clock
into that state within two edges of the third cell's output. The force waits
for out high so that a count of 16 or more still running when p4 falls is
finished, and in normal counting it holds only the state that the cell has
reached anyway.

The first cut placed the force devices inside the 2/3 cell, with the force
input tied low in the first three cells. In a copy of the bench deck at ss
with 15/16 at 1 GHz, their drains slowed the first cell from ck0 to q0 by 3.6
ps (319.3 to 322.9 ps) and its modulus output by 3.8 ps (schematic). The
devices now sit in the divider on the fourth cell's ports, so the first three
cells carry no extra load.

With the first period after the restart now counted, the bench found a second
failure at ss. From the stall state with p4 high, the first period was 19
ring cycles instead of 17. From that state the first boundary came at ring
cycle 21.1 and rsync rose 0.22 cycles later. The register's load clock was
mod2 gated by the inverse of rsync, and that pulse was too short to load it.
The second cell takes its swallow decision on the edge that launches out,
before the hold freezes the chain, so it used the power-up value of r1, which
added 2 cycles. The load is now gated by held instead of rsync. It runs on
every boundary until the chain is held, and again on the restart edge, when
held falls.

The divider bench starts the 17/18 and 15/16 alternations from two start
states set by ``.ic``: the stall state above, and every one of its nodes
inverted. The other cases start from the stall state. Every period from the
restart edge on is checked, the first one included, and a period that never
ends counts as wrong. Its edge search first started at the previous output
edge itself, and at ss and 1 GHz it found that edge again and ended the 15/16
case after 4 periods. Each search now starts half a ring cycle after the last
edge.

The results below come from ``signoff sim signoff/kazclk.toml divider`` at
each corner, on the schematic with the fourth-cell force and the held-gated
load. Wrong periods are out of 8 in each case (5 in the restart case), and
each alternation row is the worse of its two start states.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - wrong_alt15_16, both start states
     - 0
     - 0
     - 0
   * - wrong_alt17_18, both start states
     - 0
     - 0
     - 0
   * - wrong periods of const17, alt9_10, restart and alt15_16_1g
     - 0
     - 0
     - 0
   * - restart_cycles (N = 17)
     - 17
     - 17
     - 17
   * - out_delay_ps, 17 at 862.5 MHz
     - 305.4
     - 389.0
     - 249.4
   * - out_delay_ps, 15/16 at 1 GHz
     - 305.2
     - 391.7
     - 249.1
   * - time points, all 8 cases
     - 96,066
     - 94,730
     - 96,251
   * - CPU time of the run (s)
     - 841
     - 950
     - 822

The failing sign-off run at ss was repeated with the divider before this
change and gave the same figures (first 15/16 period 36 ring cycles, 8 of 8
wrong). With the new divider the operating point is no longer the same, so
that exact start could not be repeated. A copy of the ss deck with the
``.ic`` removed, so that the operating point takes the seed option's path,
gave 0 wrong periods in 17, 15/16 and 15/16 at 1 GHz (schematic, 332 s of
CPU). Its operating point left the fourth cell's out low.

3.3 DTC
-------

With the mux gates straight on the taps the coarse steps alternated between
317 and 430 ps, because the gates that are on load every even or every odd
tap. Each tap has its own buffer inverter.

A fine unit switched on while the fine node rested high could kick the node
enough to fire the output. The fine node rests low and rises on the reference
edge, and the code is taken when both the last tap and the fine node are low.

With an ideal 10 uA bias the span at ff was 2.428 ns against 2.45 ns. The
starving devices were narrowed from 4.0 to 3.5 um, and with the real bias
block the span is 3.350, 4.331 and 2.718 ns at tt, ss and ff. The fine driver
was narrowed at the same time, which made the fine LSB about 20 % coarser than
needed (11.2 ps at tt). With this sizing and the real bias, ff and not ss is
the short corner, because the bias current is nearly flat over corners.

The nine master-slave flip-flops of the code register took 144 of the DTC's
318 transistors and dominated its share of the loop's CPU time. Each bit is
now a sample switch, a weak keeper and two inverters, opened by a pulse of
about 1.3 ns that starts when the last tap and the fine node are both low. The
DTC flattens to 168 transistors. A latch open for the whole idle time was
rejected because it would race the code change at the short taps.

3.3.1 DTC bench
~~~~~~~~~~~~~~~

This subsection describes the first DTC bench, which the command bench of
note 7.2 replaced. The DTC bench is the bench ``dtc`` of the sign-off
configuration. With 80 static runs at a 10 ps step limit it took 10.8 CPU minutes at tt. At a 20 ps
limit the delays moved by less than 1.5 ps and the 31 to 32 carry by 0.3 ps.
The fine curve is now taken at 14 codes of tap 3 (every carry of the low four
bits, the two upper carries and the ends) in place of all 64. The code bits
come through kit buf_1 cells as in the top, and the detector's data inputs
from kit cells.

The following figures come from the schematic, by ``signoff sim
signoff/kazclk.toml dtc --corner X --samples 0``. The span and fine-cover rows
of the specification hold at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span (ns)
     - Fine cover
     - Fine LSB (ps)
     - CPU (min)
   * - tt
     - 3.496
     - 1.737
     - 11.20
     - 3.1
   * - ss
     - 4.349
     - 2.128
     - 16.36
     - 3.6
   * - ff
     - 2.865
     - 1.304
     - 7.29
     - 3.5

Each run has 27,626 time points. One mismatch sample at tt took 2.4 CPU
minutes (span 3.589 ns). The sign-off runs the bench once for every sample of
a row that names it, so the ten samples of the INL row add about 25 CPU
minutes whether or not the bench prints that figure.

Run outside the sign-off with the project's own corner header, the bench gave
3.350 ns of span at tt. The same deck run without and with the sign-off's
ngspice start-up file, which sets ``ngbehavior=hsa`` as the kit's own
start-up file does, gave tap delays 25 to 45 ps apart (0.876 and 0.901 ns at
tap 0, 1.251 and 1.296 ns at tap 1). A run without that setting is therefore
not comparable with the sign-off.

3.3.2 DTC bench run time
~~~~~~~~~~~~~~~~~~~~~~~~

Until revision 3ac626e the bench ran 29 transients, each from its own
operating point, with a 20 ps step limit throughout. At tt, 137 of its 156 s
of analysis went to 27,626 time points at about 4.9 ms each, and 20 s to the
operating points.

From revision fd5ceae the 28 static codes run in one transient from one
operating point. Each code gets one reference cycle of 54 ns. The register
takes the code on the falling edge and the following rising edge is
measured. The 20 ps limit holds from 0.2 ns before each rising reference
edge until the output has passed 95 % of the supply. Elsewhere only the
truncation error sets the step. ngspice derives the step limit from tstep
again on every resume unless ``nostepsizelimit`` is set, so the control
section switches that variable between ``stop`` and ``resume``. The stepping
case keeps its own transient with the same windows. The bench selects KLU,
which gave the same delays to the printed digit as the default solver on six
codes at tt and took 21 % less CPU.

The long transient failed at first in three ways.

- The enable of the stepping case fell at 115 ns, inside the static
  sequence. The DTC stopped, and each failed measure kept the last good
  delay. The enable is now held high for the static sequence.
- The first code sequences put both PWL points of a change at the new
  level, so each bit ramped over the whole cycle. The points of a change now
  hold the old and the new level, 100 ps apart, at the start of the falling
  edge.
- With 14 ns cycles the delays came out 1 to 8 ps longer than from an
  operating point, growing by about 1 ps a stage at tt. After 46 ns with the
  reference high the difference had settled, and 86 ns gave the same delays
  within 0.1 ps on 27 of the 28 codes, so the cycle is 54 ns.

The CPU time of one run, from the schematic by ``signoff sim
signoff/kazclk.toml dtc --corner X --samples 0``, is given below. The times
before are from the same deck run by ngspice alone with the sign-off's
header and start-up file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time points, 3ac626e
     - CPU, 3ac626e (s)
     - Time points, fd5ceae
     - CPU, fd5ceae (s)
   * - tt
     - 27,626
     - 158
     - 10,245
     - 50
   * - ss
     - 27,626
     - 149
     - 11,498
     - 53
   * - ff
     - 27,626
     - 176
     - 9,934
     - 81

The aim of about 40 s a run is not met. At ff the same number of points
costs more CPU, because the long steps outside the windows take more
iterations. The span and fine-cover rows hold at every corner (3.502,
4.322 and 2.874 ns; 1.730, 2.132 and 1.297 at tt, ss and ff).

Of the 28 static delays, 8 at tt, 7 at ss and 12 at ff moved by more than
1 ps, and the largest moves are 2.0, 2.6 and 2.0 ps. They are the codes at
fine 0 and some fine codes at tap 3. The step limit itself is that coarse.
On six codes at tt, 10 ps against 20 ps moved the fine-0 delays by 1.4 to
1.6 ps and 5 ps by another 0.5 ps, while the other codes moved by less than
0.3 ps. A different grid of time points near the fast fine-node edge
therefore lands up to about 2 ps away. The step-error figures of the
stepping case moved by up to 1.6 ps (step_tap0_error_ps 0.642 to -0.920 ps
at ss), the output rise time by up to 0.4 ps and the DTC current by up to
0.9 %. The time points and CPU minutes given in 3.3.1 are those of the
bench before revision fd5ceae.

3.4 Detector, reference and output buffers
------------------------------------------

A NAND latch straight on the sense nodes loaded them by the stored state and
gave more than 2 ps of hysteresis. Inverters on both sense outputs now drive a
NOR latch.

The losing sense node was left floating at 0.79 V once the inputs reached the
rails. Two devices clocked by a delayed clock give both inner nodes a path to
the tail, and the decision at 1 ps fell from 1.17 ns to 0.26 ns.

The detector trips when the divider edge lags the DTC edge by 34 ps at tt
(27 ps at ff, 48 ps at ss, detector bench of note 3.4.1, schematic). The sense amplifier integrates for tens of ps after
the clock edge, and the kit inverter that makes db lags d. It is a static phase
offset that the loop absorbs, and it is not trimmed.

Output-buffer devices with nf = 2 and nf = 4 picked a model bin whose mobility
is not positive at the operating point. They are repeated single fingers.

A feedback stage in the reference buffer gave 280 mV of hysteresis and slowed
the buffer to 500 ps. It was removed.

3.4.1 Detector, reference and output-buffer benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These benches are the benches ``bbpd``, ``refbuf`` and ``outbuf`` of the
sign-off configuration. The reference buffer now drives the DTC with its
bias beside the logic clock buffer, in place of a 10 fF load. That made its
run 2.5 CPU minutes at a 2 ps step limit. At 10 ps the delays moved by
0.5 ps and the edges by 1.4 ps, at a fifth of the time points.

The detector bench finds the trip point by eleven halvings over 240 ps and
then runs 1 ps either side of it. Its first run at fixed offsets was dropped,
because the run about the trip point gives the same kickback, edge and
current figures. With the edge counter's clkbuf_2 on d, the trip point is
34.31, 48.31 and 26.91 ps at tt, ss and ff, with no wrong sign at 1 ps, and
the kickback is 7.5 to 9.5 mV on d and 58 to 78 mV on db, which the kit
inverter holds (``signoff sim`` at each corner on revision 9c35d61, 24
December 2026, schematic).

The CPU time a corner of each of these benches, from the schematic by
``signoff sim signoff/kazclk.toml BENCH --corner X``, is given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points
     - CPU at tt (s)
     - CPU at ss and ff (s)
   * - refbuf
     - 10,276
     - 27
     - 32, 31
   * - bbpd
     - 249,660
     - 70 to 81
     - 92, 90
   * - outbuf
     - 35,826
     - 49
     - 31, 32

3.5 Bias, DAC and LDO
---------------------

vref no longer has a path from vdd. The level is the gate voltage of the
DAC's reference diode, four unit sinks carrying the 10 uA bias current: a MOS
gate-source voltage, which falls with temperature, on top of 0.25 V across
the 25 kohm degeneration, which rises as 1/(mu R). The diode sits under a
cascode gated from the string top, so its drain does not follow vdd. A
2 kHz filter (3 Mohm, 25 pF) takes the level to the unit gates and to a
two-stage amplifier, which holds fb at the level through the string ra
(494 ohm) and rb (five such segments and a short trim segment). So::

    vref = level (1 + ra/rb) + I(DAC) ra,

with ra/rb a ratio of like res_high_po segments, so the resistor corner
cancels in the fixed part. The 64 units and the dither unit pull their
current out of fb, so it flows through ra. The window therefore scales with
the bias current times ra, as the ring's gain spread needs. The first pole
is ra against 41 pF across it, the second 1 kohm into 16 pF at vref, and the
LDO follows vref with a folded-cascode amplifier and the PMOS pass device.

The following table gives vref at codes 0 and 64 and the filter from the
schematic dac bench (signoff sim at each corner, 480 ohm standing for the
ring's mean current).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13

   * - Figure
     - tt
     - ss
     - ff
   * - vref at code 0 (V)
     - 1.208
     - 1.283
     - 1.169
   * - vref at code 64 (V)
     - 1.287
     - 1.381
     - 1.236
   * - window (mV)
     - 78.9
     - 98.3
     - 66.8
   * - DAC current (uA)
     - 160
     - 167
     - 161
   * - filter pole pair (MHz, Q)
     - 6.17, 0.67
     - 4.70, 0.66
     - 8.17, 0.67
   * - VREG noise at 100 kHz (nV/rtHz)
     - 24.3
     - 27.2
     - 23.0

The fixed level at code 0 spans 1.098 between ss and ff. VREG noise was
36.6 nV/rtHz at 100 kHz (code 32, tt) in the previous revision's dac bench
under the same corner header, and is 24.3 nV/rtHz now. Half of the noise
power comes from the level amplifier's pair and mirror and a third from the
LDO's amplifier, which alone gives 13.3 to 15.0 nV/rtHz (ldo bench).

The tuning bench drives bias, DAC, filter, LDO and ring from one source
through 1 ohm and 200 pF at the pin, in band 10 at code 32, and steps that
source by 50 mV. The following table gives its figures from the schematic,
each a separate ``signoff sim`` run of the bench before revision 7d5f71b.
Headroom is drain voltage above saturation, at the operating point for the
current sources that set vref, and for the pass device and the LDO amplifier
at the run's last time point, after the step. Section 3.5.9 gives the
figures of the bench from revision 7d5f71b, whose pushing and headroom
replace these.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - ring frequency (MHz)
     - 824.3
     - 862.8
     - 831.8
   * - VREG (V)
     - 1.247
     - 1.331
     - 1.202
   * - pushing at DC (ppm/mV)
     - 19.6
     - 5.7
     - 18.2
   * - pushing 1 us after the step (ppm/mV)
     - 23.9
     - 6.8
     - 24.1
   * - VREG 1 us after the step (mV)
     - +0.15
     - -0.14
     - +0.22
   * - headroom, current sources (mV)
     - 72
     - 79
     - 63
   * - headroom, pass device (mV)
     - 462
     - 241
     - 625
   * - headroom, LDO amplifier (mV)
     - 88
     - 88
     - 77
   * - CPU time (s)
     - 565
     - 481
     - 532

Most of the DC figure is the ring's own: with VREG held by a source through
2 ohm, 50 mV on vdd moved the ring by 16 ppm/mV at tt and 13 ppm/mV at ff
(scratch run with the whole divider and output buffer as load). VREG itself
moves by -3.1 to +2.7 mV/V at DC (scratch run with 480 ohm as load).

3.5.1 Bias core followed the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The beta multiplier's current moved 13 %/V with vdd, because xmn2's drain
and the PMOS mirror's drains follow the supply and the loop amplifies the
mismatch. Every mirror is now cascoded, which brings it to 0.30 to 0.34 %/V
(bias bench). A cascode gate one resistor drop below pb, in the same branch,
left xmnc2 0.12 V of drain voltage at ss, where the PMOS threshold is near
1 V, so the PMOS cascode gate has its own diode branch. That branch has no
current while the core is off, and the first cascoded core did not start at
any corner; the start-up kick now pulls the cascode gate down as well.

The first bias start-up window was an RC delay of en. It closed long before the
core ran, so the filter capacitors still charged through 320 kohm and the
outputs took 23 us to settle. The window is now timed by a copy of the core
current charging a MIM capacitor, and a transmission gate bypasses each filter
resistor while it is open.

A start-up pull-up PMOS at L = 20 um hit a negative Pclm in the ss model bin.
It is at L = 8 um.

3.5.2 Current into a resistor is noisy without degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A level made as a mirrored current through an output resistor puts the
source device's gate noise on vref multiplied by gm times the resistor, about
16 for 1.25 V, and at ss only about 0.35 V is left below vdd, so the source
cannot be degenerated. A gate filter does not help, because its resistor's
own noise reaches the gate. The level is therefore made as a voltage on a
gate and multiplied by the resistor ratio through the amplifier; its filter
resistor adds about 4 nV/rtHz at 100 kHz.

3.5.3 Level followed vdd through the reference cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reference diode's cascode gated by en, its drain followed vdd and the
level moved by -2.5 mV/V through the diode's output conductance. The cascode
is gated from the string top instead, and so are the unit sinks' cascodes,
which keeps the reference and the units alike.

3.5.4 Level amplifier oscillated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1.8 pF of Miller capacitance the amplifier crossed over at 360 MHz with
-22 degrees of margin and oscillated 1.5 us into a transient. 3.2 pF with
320 ohm in series gives 25 to 43 MHz and 70 to 75 degrees at the three
corners.

3.5.5 Filter charged after the start-up window closed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With separate 40 pF filters for the unit gates and the amplifier, both on
ibias during the start-up window, the 10 uA bias current took about 15 us to
charge them and the window closed first, so vref was still 6 mV low at 40 us.
The amplifier now takes its level from the gate filter, which is 25 pF, and
the window lasts about 14 us. vref reaches half a unit 10.2, 12.5 and 7.3 us
after enable at tt, ss and ff (dac bench).

3.5.6 Supply step kicked the filtered level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench gave 20 ppm/mV at DC but 29.7 ppm/mV 1 us after the step
at tt. The level amplifier's pair has its drains on nodes that follow vdd,
and their capacitance kicked the filtered level by 0.23 mV on a 50 mV step,
which the 2 kHz filter holds for tens of microseconds, while the DC change is
0.1 mV. A longer, narrower pair of the same area (144/4 instead of 288/2)
and cascoded unit sinks bring the kick on VREG to 0.15 mV at tt. A 40 pF
filter would cut it by a third but slows the start at ss from 12.5 to 22 us,
and a pair cascode gated from fb made a second stable state with vref at 0.

3.5.7 LDO amplifier
~~~~~~~~~~~~~~~~~~~

The first LDO amplifier had a diode load on each side, which did not reject the
tail current's noise (125 nV/rtHz at 100 kHz). The other side's diode was then
mirrored into the pass-gate node, which kept the dropout at 321 to 388 mV.

A pair with a PMOS mirror load and the pass device as the second stage raised
the gain, but the mirror's gate-source voltage (about 1.27 V) left the pair no
drain voltage, and at ss the pair's source level kept the pass gate from going
low enough, so VREG followed vdd at -0.12 V/V. The amplifier is now a folded
cascode, whose output swings from about 0.3 V to within 0.6 V of vdd
whatever the input level, with Miller compensation from VREG. The ldo bench
gives 57 to 64 dB of loop gain, 73 to 74 degrees with the ring's current
(2.6 mA) and 36 to 40 degrees at 0.26 mA, and a dropout of 66 to 74 mV at
10 mA.

At no load the pass device's leakage lifted VREG 100 mV above vref, and the
ring's start then pulled it 270 mV below. A 74 uA sink on VREG, switched by
en, keeps the loop in regulation. With 15 pF of Miller capacitance VREG still
carried 1 mV of a slow tail 200 ns after the ring started; 11 pF settles it to
35 uV.

3.5.8 Tuning bench
~~~~~~~~~~~~~~~~~~

A ring started from its operating point can sit at its metastable point, so
the bench enables the ring at 1 ns. The first run measured from 120 ns and
read 80 ppm/mV 1 us after the step, because VREG was still recovering by
1 mV from the ring's start in the reference window. The windows now start at
210 ns, after the faster LDO compensation of note 3.5.7 has settled VREG to
35 uV. With VREG from a source, the ring
loaded by the whole divider took 1.15 CPU s per simulated ns, and loaded by
the divider's clock gate and first 2/3 cell and the output buffer's first
stages 0.23 s, so the bench uses the latter. The bias, DAC and LDO about
double the cost of each time point, and KLU takes 40 % off. With KLU the
operating point failed at ff and ngspice fell back on a pseudo-transient
start that left the gate filter at 0.14 V; 1e12 ohm from every node to
ground lets it converge.

3.5.9 Run time of the tuning bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench makes three analyses. A plain operating point at vdd gives
the headroom of the current sources. The first transient starts from the
operating point at vdd + 50 mV with the ring stopped, enables the ring at
50 ps and times the DC window 200 ns later. The second does the same at vdd
for the reference window, steps the supply at 215 ns and times the last
window 1 us after the step. Each window is 10 ring periods, timed at
mid-swing of the ring's first node, and its length is one trig-targ measure.
Both transients take a 23 ps step, 50 points to a period up to 869 MHz, and
the bench prints the lowest count as ``steps_cycle``. At 200 ns the
frequency is within 10 ppm of its final value at every corner (3, -8 and
0 ppm at tt, ss and ff).

The following table gives the time points and CPU time of one run a corner,
before (revision 3ac626e) and after (revision 7d5f71b), from the schematic on
the machine of that time while it was shared (load 6 to 10 on 8 cores), so the CPU time
follows the load. The old ss run and every new run are ``signoff sim``
runs, and the old tt and ff runs the same decks run by ngspice alone.

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 18 14

   * - Corner
     - Points before
     - CPU before (s)
     - Points after
     - CPU after (s)
   * - tt
     - 61,537
     - 489
     - 63,238
     - 476
   * - ss
     - 60,992
     - 404
     - 62,878
     - 587
   * - ff
     - 62,099
     - 505
     - 63,806
     - 588

The target of 150 CPU s a corner is not met, and the time points rose by
3 %. The 1 us after the step must carry the running ring at 50 points a
period, which alone is 43,500 time points, and a time point costs 6.5 to
7 ms here (4.4 Newton iterations, 71 % of the time in device evaluation), so
the hold alone takes about 290 s. The old bench took 25 ps, 46 to 49 points
a period. A larger step limit does not help. At 200 ps ngspice rejected one
time point in three and took 7.6 iterations a point, for the CPU time of
25 ps, and 50 ps saved 20 %, but a transient has one step limit. With device
bypass (``bypass=1``) the ring gave fewer than 26 periods in 40 ns, so it was
dropped. The save list (below) took 14 % off each time point, and the
23 ps step added 9 % of time points against 25 ps.

The following table gives the pushing figures of the old and the new bench.
The middle column times the old bench's own ss and ff waveforms at the
ring's first node over 24 periods from the same window starts.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 14

   * - Figure (ppm/mV)
     - Before
     - Old waveforms re-timed
     - After
   * - at DC, tt
     - 19.60
     - not run
     - 19.72
   * - 1 us after the step, tt
     - 23.90
     - not run
     - 23.06
   * - at DC, ss
     - 5.66
     - 6.47
     - 6.37
   * - 1 us after the step, ss
     - 6.77
     - 7.18
     - 7.29
   * - at DC, ff
     - 18.25
     - 20.36
     - 17.45
   * - 1 us after the step, ff
     - 24.05
     - 25.33
     - 26.16

Failures met while shortening the bench:

* ``reset`` drops the save list. The old bench saved all 1,583 vectors of
  both transients (760 MB at tt), and the pass device and LDO amplifier
  headroom were read at the last time point, after the step at vdd + 50 mV,
  instead of over the reference window. The save list is now given again
  after every ``reset``. At tt the pass device headroom reads 412 mV over
  the window against 462 mV at the end of the run, and a time point costs
  6.8 ms instead of 7.9 ms.
* A measure keeps 7 digits, which is 1 ps at 1 us, 80 ppm of a 10-period
  window and 33 ppm of the old 25-period one. With crossing times
  subtracted, the step figure at tt read 21.6 instead of 23.2 ppm/mV.
* ck crossings moved by up to 1.3 ps with the position of the time points
  on its 60 ps edges at ss, so 10-period windows read up to 250 ppm apart
  and the old 25-period windows up to 86 ppm. An odd count of periods also
  keeps half of the divider load's alternation. The ring's first node reads
  within 5 ppm.
* With 22 ps for the first run and 24 ps for the second the DC figure read
  2.5 ppm/mV high at tt, because the period's integration error changes
  with the step. Both runs take one step.
* A second run started warm, from an operating point with the pass gate,
  VREG and the ring's first node held at the loaded values of the first run
  by an ``.ic`` line and the ring enable high, settled in 120 ns instead of
  200 ns. It was taken out when the DC figure at ff came out 3 ppm/mV below
  the old waveforms, but the cold run gives the same figures (17.45 and
  26.16 against 17.20 and 26.27 ppm/mV), so the warm start was not the
  cause and can save 80 ns. Without the enable high at the operating point,
  the kit buffer took about 1 ns to drive the ring's 48 um enable foot and
  VREG rose 5.7 mV before the ring drew its current.
* The DC figure at ff reads 17.45 ppm/mV, against 20.36 on the old bench's
  own waveforms re-timed at the ring's first node. The cause is not found.
  At tt the 23 ps and 25 ps steps gave the same figures within 0.15 ppm/mV.

3.5.10 Start-up boost
~~~~~~~~~~~~~~~~~~~~~

The DAC's gate filter (3 Mohm and 25 pF at ngf) and the LDO's tail filter
(365 kohm and 10 pF at ngt) are each boosted for a timed window after their
own enable. Every window is timed by a MIM capacitor that a small copy of
the block's bias current discharges from vdd, and once its inverter has
switched, a weak NMOS gated by the inverter output holds the timer node at
vss. Every window signal therefore sits at a full rail at DC with the
enables high, and an operating point with the enables high lands with the
boost off. The bias keeps its own start-up window (open, about 4 us from
en_bias, with transmission gates across the filter resistors) and has no
boost.

In the DAC, while bst is high, ngf is cut from ibias and a follower with
about 100 uA of tail drives it to the level of the reference diode. bst
lasts 2.0, 2.3 and 2.5 us after en_dac at ff, tt and ss, long enough for
the bias current itself to settle at ss. Then byp shorts the filter
resistor until 3.2 to 4.7 us after en_dac, and the reference diode takes
up the follower's offset and the kick of its switches. The PMOS half of the
bypass switch (xmgp) is 16 um wide instead of 4, because at ss ngf sits at
1.12 V, where the NMOS half barely conducts.

In the LDO, xmgb shorts the tail filter from every rising en_ldo for 2 to
3 us. At cold start ngt is still 37 to 68 % low when en_ldo rises, 2.56 us
after en_bias, and the bypass charges it with the whole 9.2 uA. At wake ngt
is already at the diode's level, so the short moves nothing.

The following table gives the start-up bench before and after the boost
(``signoff sim`` of bench ``startup`` at each corner, schematic, with the
LDO of the same working tree). Every figure is in microseconds after the
edge, and one equal to 3.20 never settled inside its window.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - tt before
     - ss before
     - ff before
     - tt
     - ss
     - ff
   * - VREG within half a unit, from en_dac (row vreg_start)
     - 8.99
     - 10.12
     - 6.71
     - 3.28
     - 3.74
     - 3.25
   * - vref within half a unit, before the ring starts
     - 3.20
     - 3.20
     - 3.20
     - 2.64
     - 3.20
     - 1.49
   * - VREG after the ring's start
     - 5.79
     - 6.92
     - 3.51
     - 0.084
     - 0.538
     - 0.050
   * - VREG at wake, before the load
     - 0.43
     - 0.52
     - 0.26
     - 0.32
     - 0.32
     - 0.27
   * - VREG after the load at wake
     - 0.085
     - 0.112
     - 0.050
     - 0.074
     - 0.098
     - 0.050
   * - VREG error at the end of the cold stretch (mV)
     - -0.26
     - +0.17
     - -0.12
     - +0.11
     - -0.23
     - +0.20

At ss vref is still more than half a unit from its level when the ring
starts, and VREG settles 0.54 us later. The row vreg_start is set at 4.0 us
and is met at every corner. The figures of 3.5.13 came from the LDO before
its minimum load was raised; with the raised load and no boost the bench
gave the "before" columns above.

Leakage of the off boost devices into the filtered nodes, at ss and 125 C
from the operating point of the start-up deck, is given in the following
table. The drop across the filter resistor is an offset at DC, so it is
part of every operating point and of every fit.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Device
     - leakage (pA)
     - on the filtered node (mV)
   * - xmgp, bypass PMOS, drain junction at ngf
     - 120 in
     - +0.37
   * - xmbsw, follower switch PMOS at ngf
     - 34 in
     - +0.10
   * - xmbsn, follower switch NMOS at ngf
     - 25 out
     - -0.08
   * - xmgb, LDO bypass at ngt
     - 14 out
     - -0.005
   * - xmdd, bias power-down pull-up at pbd, L = 1
     - 0.08 channel, 8 junction
     - below 0.01

ngf sits 0.29 mV above ibias at ss and 125 C in total.

Failures met on the way:

* With the follower window of the first cut (about 1 us) the bias current
  was still 1 mV off in its PMOS gate at ss when bst closed, and ngf then
  followed it through the bypass with the reference diode's time constant
  of 1.1 to 1.6 us. The cold-start figure at ss was 12 us (never settled),
  with VREG 2.6 mV low at the end of the cold stretch. A 2.2 pF timer
  capacitor instead of 0.88 pF keeps the follower running until the bias
  has settled.
* With a 1.46 pF timer the figure at ss was 3.58 us only because the
  leakage of xmdd and xmdt at L = 0.15 held pbd 0.23 mV above pb and
  cancelled the lag of ngf. With both at L = 1 the same circuit left VREG
  1.4 mV low at ss (12 us, never settled).

3.5.11 Second operating point of the DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the follower boost and the previous LDO, the operating point of the DAC
window fit (code 59, 3.5 mA) found a state with ibias at 1.78 V, ngf at
0.26 V, vo at 0.60 V and VREG at 0.60 V, while every window signal sat at
vss. The level amplifier's inputs are then below its common-mode range, and
the reference diode's cascode, gated from vo, has almost no gate drive. The
first cut had also dropped xmrs, the always-off NMOS from vdd into tr. With
xmrs back the same deck found the running state at every code (scratch run
of the fit deck, tt), so xmrs stays, although it moves the level by less
than 0.1 uV. With the released circuits the fit deck finds the running state
at codes 4, 32 and 59 with 1.5 and 3.5 mA at tt, ss and ff (scratch runs of
the fit deck), and the model bench's fits pass at every corner (3.5.12).
How xmrs steers the solver out of that state was not traced.

3.5.12 Model bench with the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the model bench's start-up and lock figures with
the released bias, DAC and LDO (one ``signoff sim`` run of bench ``model``
at each corner, block fits from the schematic). The DAC window fit found
the running state at every corner, with VREG from 1.2126 to 1.2804 V at tt,
1.2903 to 1.3750 V at ss and 1.1729 to 1.2304 V at ff.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - startup_settle_s (us)
     - 3.30
     - 4.14
     - 3.25
   * - wake_settle_s (us)
     - 2.00
     - 2.03
     - 1.97
   * - vref_settle_us
     - 1.27
     - 1.98
     - 1.48
   * - vreg_unloaded_settle_us
     - 2.05
     - 2.56
     - 1.49
   * - wake_unloaded_settle_us
     - 0.316
     - 0.320
     - 0.260
   * - ring_start_settle_us
     - 0.095
     - 0.937
     - 0.054
   * - wake_ring_settle_us
     - 0.079
     - 0.107
     - 0.054
   * - cold_lock_us
     - 40.34
     - 40.34
     - 38.42
   * - relock_us
     - 19.38
     - 21.30
     - 18.10

These runs had the wake wait of 96 cycles and a 32-cycle settle before the
wake count. relock_us at ss was above the row's 20 us. No model run of the
same tree without the boost was made. wake_settle_s counts the ring's start
at that wake wait. Note 6.19 gives the shorter wake that followed.

The dac bench gave the following figures with the boost (``signoff sim`` of
bench ``dac`` at each corner, schematic), against those of section 3.5,
which were not rerun on the tree without the boost.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - vref at code 0 (V)
     - 1.2080
     - 1.2850
     - 1.1690
   * - vref at code 64 (V)
     - 1.2868
     - 1.3836
     - 1.2357
   * - window (mV)
     - 78.9
     - 98.6
     - 66.8
   * - filter pole pair (MHz, Q)
     - 6.17, 0.67
     - 4.70, 0.66
     - 8.17, 0.67
   * - VREG noise at 100 kHz (nV/rtHz)
     - 24.2
     - 27.2
     - 23.0
   * - vref start in the dac bench (us)
     - 3.60
     - 6.51
     - 1.69

The levels at ss are 2 to 3 mV higher than in section 3.5. The 0.23 mV that
xmdd's leakage no longer adds to pbd and the 0.29 mV that the bypass's
junction leakage adds to ngf (3.5.10) both raise the level at ss. How the
shift splits between them was not measured.

3.5.13 Start-up bench
~~~~~~~~~~~~~~~~~~~~~

The start-up bench drives en_bias, then en_dac and en_ldo 2.56 us later,
through 50 ohm into kit buffers, draws 480 ohm of ring current from 3.2 us
after en_dac, drops en_ldo and the load for 2 us of standby and wakes the
LDO with the load 4 us later, so that the LDO's own start can be read.
Every figure is read against the operating point of the same deck at code
32, with and without the load, and one equal to its window never settled.
A run takes 7 to 10 CPU s a corner. Its cold-start figure is the row
vreg_start, and wake_free_settle_us gives the LDO's own start at wake,
against which the wake wait is sized (note 6.19). The planted fault
"dac_boost_off" gates the follower's tail from vss, so the follower never
runs. The bench then gave 12.0 us (never settled) at tt, ss and ff (scratch
copy of the tree with the patch applied), against the row's 4.0 us.

4. Loop bring-up
================

The loop was first closed on behavioural blocks (``make loop-behavioural``):
an ideal DAC with two 8 MHz poles driving a voltage-controlled digital
oscillator, and a DTC, divider and detector written in SystemVerilog inside
the logic's own simulation. With the tt presets it locked from a -61 ps step
and held 54 of 89 closed cycles within 50 ps, with 19.4 ps peak-to-peak TIE.
That run checked the logic's hand-over, the DTC mapping of the residue and the
bench's own measurements.

After the DTC presets were changed to the second DTC and the divider reset
was raised after start, the behavioural run locked from a -506 ps step, but
one divider edge near the end of the run was missing (a period of 34 ring
cycles), so it counted 1 locked cycle. Note 4.1 gives the cause. The
bring-up blocks have since been removed; the settling run of note 4.3
replaces them.

The behavioural blocks were then replaced by the transistor blocks all at
once, not one at a time, because a single transistor loop run takes about an
hour of one core. The first transistor run showed the unloaded VREG start and
the DAC window error of notes 1.8 and 2.2.

4.1 Divider edge lost by the co-simulation
------------------------------------------

The bring-up run of revision a5a677c was rerun at tt and gave the same result:
87 divider edges for 89 closed cycles, one divider period of 39.41 ns from
1.947 to 1.987 us, and 1 locked cycle. A display in the behavioural divider
showed that Icarus raised the divider output at 1966.8504 ns and lowered it at
1975.6821 ns, while the event record of the digital node in ngspice
(``eprint``) had neither change. The count was right (34 ring edges for two
periods of 17), so neither the divider logic nor the measurement was at fault.

The divider and the DTC of the bring-up changed their outputs through delays
inside Icarus (``#1.6`` and the DTC delay), that is between two input events
of d_cosim. d_cosim then truncates the ngspice time step to the output time
plus a third of its own delay, and in that path an output is dropped when a
second output follows within that third. In lock the DTC edge followed the
divider edge by 0.1 ps at 1966.85 ns. A stress run of the same deck with both
outputs toggling on every ring edge confirmed it: with the d_cosim delay at
1 ps, 1,698 of 1,720 divider changes were lost at a skew of 0.1 ps and none at
0.36 ps; with 20 ps, 8 of 3,440 changes were lost near the logic's own
outputs. Outputs that change on an input event, with no delay inside Icarus,
lost none of 3,442.

4.2 Ring edges lost by the co-simulation
----------------------------------------

The first settling run counted the ring's edges in Icarus, with the divider's
output changing on the ring edge itself and the fitted delay added in
ngspice. It slipped by one ring period (1.16 ns) twice in 1 us. A record of
every ring level that Icarus saw showed a whole ring cycle, rise and fall,
missing just before a time step that ngspice took back after Icarus had run
(the shim reported it as a time reversal). With the transistor blocks in the
deck ngspice rejects a fifth to a quarter of its time steps, and d_cosim runs
Icarus before a step is accepted, so after a rejected step Icarus is ahead of
ngspice and both edges of the next ring cycle reach it as one unchanged
level. The logic's own pins were not affected (no mismatch in
50 cycles), because their inputs change 10 ns apart.

The divider therefore counts in an XSPICE state machine clocked by the ring,
whose events ngspice takes back with its time steps. It registers the
modulus from the logic's divider pins at each boundary and holds while the
logic's restart is high, as the transistor divider does, and it stands in
for the bring-up divider, which was removed. The settling run checks every
divider period against the registered modulus and every logic pin against the
logic's own cycle log, and fails on any difference.

4.3 Settling run
----------------

The settling run (bench ``loop``) keeps the reference buffer, DTC, detector,
bias, DAC, filter and LDO on transistors (``kazclk_core`` in the analog top)
and closes the loop around a behavioural ring and divider fitted at the
corner. Every fit is simulated by the bench itself, two ngspice runs at a
time, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Fit
     - Simulation and result
   * - DAC window
     - operating point of the core at codes 4 and 59, with 1.5 and 3.5 mA drawn
       from VREG
   * - Band
     - bare ring at bands 8 and 9 on the middle of the window, then the
       loaded ring at the estimated band, stepped one band if 862.5 MHz is
       not inside the window
   * - Ring
     - ring with level shifter, divider (modulus 17), kit inverter, detector
       and output buffer into 200 fF, on four VREG levels over the DAC window;
       frequency and supply current against VREG, and the divider delay from
       the launching ring edge
   * - DAC code
     - operating point at eight codes around the target, with the fitted ring
       current as the load; the preset fine word
   * - DTC
     - delay at the eight taps and at fine code 63 on taps 3 and 4; fine
       codes per coarse step, gain and centred offset
   * - Detector
     - trip point by bisection on one clock edge, both inputs from kit buffers

The ring is an XSPICE ``d_osc`` on VREG with the fitted curve, and a B-source
draws the fitted current from VREG. The divider's output reaches the
detector through a kit buffer and the kit inverter that makes db, as in the
top. A probe run closes the loop at cycle 5 and stops four cycles later; its
first detector error and the ring edges around the divider release set the
divider's first count and the ring's start phase, so that the settling run
starts 200 ps from the trip point. The settling run then runs 300 cycles
after the close at ``reltol=3e-4`` (160 before the five gears of note 4.14).

The figures below come from ``signoff sim signoff/kazclk.toml loop`` at each
corner with revision 9a22ab8 (the new reference of section 3.5 and the gear-3
entry of note 4.9), on the schematic blocks with the behavioural ring and
divider fitted to schematic benches. The three corners ran side by side.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - Detector trip point (ps)
     - 35.31
     - 49.59
     - 27.17
   * - Band, preset fine word
     - 11, 1139
     - 10, 2290
     - 11, 1078
   * - Ring gain at 862.5 MHz (% per mV)
     - 0.276
     - 0.186
     - 0.369
   * - DTC step, gain, offset
     - 36, 1670, 92
     - 29, 1141, 80
     - 49, 2634, 114
   * - Divider delay, fit and run (ps)
     - 279.0, 281.6
     - 362.5, 364.3
     - 227.9, 226.4
   * - Step from the trip point (ps)
     - 201.3
     - 190.6
     - 197.9
   * - Cycles in gears 1, 2, 3
     - 32, 96, 30
     - 32, 32, 94
     - 32, 64, 62
   * - Locked cycles (within 50 ps of the trip point)
     - 91
     - 98
     - 0
   * - TIE of the ring over 20 locked cycles (ps pp)
     - 30.6
     - 15.8
     - not printed
   * - Reference spur of the ring (dBc)
     - -79.7
     - -75.7
     - not printed
   * - Time points, rejected, of the settling run
     - 33,715, 12,337
     - 33,094, 11,593
     - 35,880, 13,027
   * - CPU of the bench, fits included (s)
     - 816
     - 729
     - 1,141

At ff the integrator entered gear 3 about one fine LSB below lock, which
gear 3's proportional step cannot hold, so the error drifted from 19 to
117 ps over 60 gear-3 cycles with every decision late while the
integrator moved by one LSB.
The earlier figures of revision 042fb22, with the previous reference,
were 97, 49 and 113 locked cycles at tt, ss and ff.

The CI run of revision 4d37480 gave the same fits at every corner but 73, 9
and 89 locked cycles at tt, ss and ff (TIE 44.0 and 56.5 ps, spur -63.0 and
-67.0 dBc at tt and ff; 1,030, 900 and 1,484 CPU s). Between the two
revisions the logic's setup gained one preset write (the gear-start
register), and the probe run's ring start phase at tt moved from 310.6 to
296.0 degrees, so a small change of the start changes the outcome at a
corner. At ss gear 3 settled with the detector error 20 to 50 ps below the
trip point from the fit, with most decisions early, so the detector in the
loop trips away from the fitted trip point there, and the window about that
point was left near the end of the run. Row ``lock_corners`` stays pending.

The TIE and the spur are those of the behavioural ring and are printed only
for comparison with the run on transistors alone. The bench fails when the
last gear holds fewer than 25 cycles, when the first error lies outside 100
to 300 ps from the trip point, when a divider period differs from its
modulus and when a logic pin differs from the logic's own record.

The settling run's budget of 10 minutes of one core a corner was not met on
the machine of the runs above while it was shared: they took 729 to 1,141 s
of CPU. In the CI run of revision 6cbf81e, on the machine that CI now runs
on, it took 651.9, 622.1 and 872.0 CPU s at tt, ss and ff, and 690.7, 635.7
and 886.4 s in the CI of revision c4663f4, still above the budget at every
corner.
A tt run of 128 cycles after the close took 577 s with the fits taken from a
saved result and 844 s in full under load, for the same 27,028 time points
and 176,509 iterations, so the CPU time follows the machine's load. The fits
took about 120 s until revision c7be087, the probe run about 40 s and the settling run the rest.
The ring fit of note 4.12 and the trip point of note 4.13 added about 65 and
140 s of CPU to the fits.
The bench's limit was set to 30 minutes, because the ff run took 1,141 s of
CPU alone and 1,310 s beside other runs. With the 300 cycles of the five
gears it is 75 minutes (note 7.9).

4.4 DTC timing at the default tolerance
---------------------------------------

At ``reltol=1e-3`` the delay of the DTC at one fixed code, open loop, varied
by 100 ps from cycle to cycle, and the DTC output edge crossed its whole swing
in one time step of 160 to 200 ps. The locked error then wandered by
+-200 ps and the loop stayed in gear 2. A grid of 20 ps time points around
the output edge did not help (43 ps), because the error builds up in the
starved stages. ``reltol=3e-4`` gives a spread of 5 ps at the same CPU time,
and ``1e-4`` a spread of 2 ps at 37 % more.

4.5 First divider period after the release
------------------------------------------

With the divider's first count starting at 6, the first divider edge of the
probe run came 7.8 ns before the DTC edge it pairs with: the DTC delays the
reference by about 2.6 ns, so the first period after the release must be
longer than the modulus. The first count may now start below zero (from -8),
and the probe starts at -1.

4.6 Ring start in the ring fit
------------------------------

At ff the loaded ring at band 7, started from zero at the lowest level of
the DAC window, took 4.4 ns to start, so the first level held a single
period and the fit failed. The first level is now held for 5 ns before its
measurement window.

4.7 Gear 2 at ss
----------------

With 128 cycles after the close, one ss run reached gear 2 at cycle 33 with
the phase 140 ps from the trip point, swung to -80 ps under gear 2's
integral and settled only after about 60 cycles, so its next two windows were
not balanced and gear 3 never came (17 locked cycles). The gear-1 limit cycle
leaves the phase anywhere within about +-200 ps at the shift, so gear 2 can
take up to three windows. The settling run was lengthened to 160 cycles
after the close, and later to 300 for the five gears (note 4.14).

4.8 Preset from the probe run
-----------------------------

A first version corrected the preset fine word from the ring frequency of the
probe run over cycles 3 to 5. The correction overshot by a factor of 2
(-17 LSB, then +15 LSB), because VREG was still rising by 0.8 mV over the
first 150 ns: the operating point holds the DAC code without its dither
unit. The preset is now taken from the fits alone, and the probe's frequency
is printed for comparison.

4.9 Integrator entry into gear 3
--------------------------------

With the new reference the tt run of revision fa523a4 held 0 locked cycles.
The integrator entered gear 3 with its last gear-2 value, which still
carried gear 2's limit cycle and lay about 3 fine LSB from lock, and gear 3's
small integral step let the error drift to 156 ps. The filter now loads the
integrator at the shift into gear 3 with its own mean over the balanced
32-cycle window that decided the shift, leaving the proportional part out
because over that window it corrects phase rather than frequency. The same
tt run then held 91 locked cycles (table of note 4.3). Since note 6.9 the
integrator enters every gear at the window's mean of the whole fine word,
proportional part included, which over a balanced window is the lock word.
The RTL loop testbench checks the entry value at every shift.

4.10 Ring start in the ring fit at ff
-------------------------------------

With the new reference the ring fit at ff failed (one ring period in the
first window). The hold device of the disabled ring charges the band
capacitors far slower than VREG rises, so a ring enabled from zero sat near
its metastable point for several nanoseconds, longer than the 5 ns of note
4.6. The fit deck now starts the ring nodes at the levels that the disabled
ring holds, and the ff fit gives 781.8 to 1,010.9 MHz over 1.161 to 1.233 V
of VREG in band 11.

4.11 Whole transistor loop from a phase step
--------------------------------------------

``make loop-full CORNER=tt`` runs the whole transistor deck from a phase step
through the gears (``kazclk/full_loop.py``), about an hour of one core. It is
kept outside CI and was not run with the new reference, the divider fix,
the gear-3 entry or the five-gear logic. Its earlier runs are listed in
section 5.

4.12 Band bank start in the ring fit
------------------------------------

The whole transistor deck of the run on transistors alone (revision f6810be,
tt, schematic) ran at 862.3 MHz with a mean VREG of 1.2246 V over a
reference cycle, 1.35 % faster than the settling run's ring fit at the same
VREG, and its frequency followed VREG at 2.3 MHz per mV. The locked bench's
first fine word then lay about 250 LSB from lock.

The cause is the band bank. An off element's bottom node follows its ring
node through the capacitor, and the element's small hold device settles the
node's mean over the cycle near 0.8 of VREG, with a time constant of about
15 ns. The fit deck started from zero (``uic``), so every off node began at
0 V and dipped below ground on each ring cycle, and the element's switch
conducted and loaded the ring. The fit's four levels lay 7 to 33 ns after
the start, before the nodes had settled, so the fit read the ring slow, and
slowest at the first levels, which also raised the fitted gain. In the whole
deck the nodes had settled long before (mean 0.95 to 1.0 V at VREG 1.2246 V).

Each candidate was tried as one change to the tt fit deck of band 11, and
each curve compared with the whole deck at its two settled VREG levels
(1.2246 and 1.2295 V). The table below gives the whole deck's frequency over
the fit's, at equal mean VREG (scratch decks, tt, schematic).

.. list-table::
   :header-rows: 1
   :widths: 64 36

   * - Fit deck
     - Whole deck over fit
   * - As in revision f6810be (off nodes from 0 V, 5 ns first level, 22 ps)
     - +1.35 %, +1.26 %
   * - One level held 60 ns, off nodes from 0 V
     - fit rises by 2.0 % over 55 ns to within 0.1 %
   * - Off nodes started at 0.8 of VREG, first level 40 ns, 22 ps
     - +0.07 %, +0.09 %
   * - As above at 20 ps
     - +0.05 %, +0.06 %
   * - As above with 400 pF on VREG, as on the LDO's output
     - +0.05 %, +0.06 %
   * - As above with vdd through 0.5 ohm
     - +0.05 %, +0.06 %

The supply path, vdd and the time step leave less than 0.03 % between them,
so the fit keeps its source of 2 ohm and 100 pF. The fit deck now starts
every off element's node so that its mean over a ring cycle begins at 0.8 of
VREG (``bank_start`` in the fit code), holds the first level for 40 ns and
steps at 20 ps as the loop decks do. Single levels held for 80 ns gave the
settled mean of the off nodes as 0.86 and 0.77 of VREG at ss and ff (0.79 at
tt in the new fit deck), and the new fit deck lies within 0.05 % of those long
runs at their VREG. The loaded ring deck took 110 s of CPU in the tt run
below, against 45 s before.

A drift check inside each window was tried and left out. At 20 ps the
frequency of the first half of a window differs from that of the second half
by up to 0.14 % in a settled deck, as much as the drift that the old deck
showed (0.16 to 0.27 %).

The settling run with the new fit was run at each corner with
``signoff sim signoff/kazclk.toml loop``, against revision 9a22ab8 and the
CI run of revision 4d37480 (note 4.3), as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Band, before and now
     - 11, 11
     - 10, 10
     - 11, 10
   * - VREG at 862.5 MHz, before and now (V)
     - 1.2295, 1.2249
     - 1.3368, 1.3311
     - 1.1863, 1.2131
   * - Ring gain, before and now (% per mV)
     - 0.276, 0.261
     - 0.186, 0.174
     - 0.369, 0.324
   * - Preset fine word, before and now
     - 1139, 899
     - 2290, 2052
     - 1078, 2724
   * - Locked cycles, revisions 9a22ab8 and 4d37480
     - 91, 73
     - 98, 9
     - 0, 89
   * - Locked cycles now
     - 78
     - 0
     - 117
   * - CPU of the bench, fits included (s)
     - 811
     - 904
     - 1,247

The tt run was made at revision 8c761a9 and the ss and ff runs at revision
98e0a7a, one corner at a time. At tt the run on transistors alone had
measured lock words of 878 to 891 (revision f6810be), 8 to 21 LSB below the
new preset of 899, which agrees with the remaining 0.05 % of the first table.

At ff the bare-ring estimate now gives band 10.47 and rounds to band 10,
where 862.5 MHz lies at code 42 of the DAC window, against band 11 and code
17 before. Both bands hold the target inside the window, so the gain and the
word at ff are not comparable with the earlier run. In the scratch deck of
band 11 the new fit puts 862.5 MHz at 1.1839 V with 0.355 % per mV.

At ss gear 3 held the detector error 30 to 85 ps above the trip point for
94 cycles, every decision late, while the integrator moved from 2058 to 2059,
so the trailing run held no cycle within 50 ps. This is the gear-3 behaviour
that note 4.3 gives for ff: the proportional step holds a constant phase
offset, and the integrator moves too slowly to remove it. The logic and
the run's length were left as they are, and row ``lock_corners`` stays
pending.

4.13 Trip point behind the DTC
------------------------------

Every figure in this note is from the schematic. The run on transistors
alone at tt (revision f6810be) counted one sign error. In its cycle 3 the detector error lay 6.0 ps below the fitted trip
point of 35.31 ps and the detector called the divider late, while in cycles
4 and 5, 8.9 and 12.8 ps below it, it called the divider early. The deck's
trip point therefore lay 6.0 to 8.9 ps below the fitted one. The fit drove
both detector inputs through kit buffers (buf_2), but in both loop decks the
clock input is the DTC's own output, whose 20 to 80 % rise is 45 ps.

The fit now bisects the trip point in the core (reference buffer, DTC,
detector and the rest of the core on transistors), with the reference
through 50 ohm, the DTC at the code of the first closed edge and the divider
input through 50 ohm and a kit buffer, as in the settling run. At tt it gave
27.27 ps with eight probes and 27.65 ps with seven (revision d86daee),
inside the bracket above. With buf_4 in place of buf_2 on the divider
input, which rises in 36 ps against the divider's own 48.5 ps and buf_2's
65 ps, the trip point moved by less than 1 ps, so the divider's driver
matters little. The fit costs about 140 s of CPU and runs beside the loaded
ring fit.

With the new trip point alone (revision d86daee) the settling run at tt held
81 locked cycles (``signoff sim``, 973 CPU s). With the ring fit of note 4.12
as well (revision 87a0583) it held 68, 6 and 125 locked cycles at tt, ss and
ff (1,040, 994 and 1,287 CPU s). At ss gear 3 started below the lock word,
and over its 62 cycles the proportional step held the detector error 2 to 56
ps above the trip point with 61 of 62 decisions late, so the trailing run
inside the 50 ps window was 6 cycles.

4.14 Five gears on the transistor core
--------------------------------------

The settling run was repeated with the five-gear logic and the product's
only modulator (note 6.9), 300 cycles after the close, in scratch runs of
bench ``loop`` on the working tree of 07:41 UTC on 22 December 2026. The
blocks are the schematic's, with the behavioural ring and divider fitted to
schematic benches, and the three corners ran side by side on a shared
machine. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Locked cycles
     - 93
     - 83
     - 190
   * - Model agreement (%)
     - 22.39
     - 104.91
     - 30.08
   * - CPU of the bench (s)
     - 1,940
     - 1,711
     - 2,291

At ss gear 5 came at closed cycle 288 and held 10 cycles, fewer than the 25
in the last gear that the bench requires, so the bench fails there and row
lock_corners stays pending. The hand-overs between gears are slow under the
+-4 balance rule. Gears 1 and 2 hold a limit cycle of 19 to 22 cycles, and a
32-cycle window over about one and a half of its periods has a sign sum
within +-4 only when it starts near the right phase, so each shift waits for
such a window. Row model_agreement is missed at every corner (note 7.6). The
run lasts 300 cycles after the close, against 160 before, to leave room for
the five gears, and its CPU time is above the plan's 10 minutes at every
corner (note 7.9).

The specification asks the settling run to run until the start has settled,
so the run was lengthened to 360 cycles after the close. At ss it then
entered gears 2 to 5 at cycles 128, 192, 224 and 288, dropped no gear, and
held 143 locked cycles, for 767 CPU s on an idle core (scratch run of 22
December 2026, schematic). Row lock_corners is met there, and the model
agreement is unchanged at 104.91 %. In the CI rehearsal of revision 9f7dbbe
(``.ci/run`` on a fresh clone with an empty HOME) the run held 153, 143 and
250 locked cycles at tt, ss and ff, with gear 5 from closed cycle 256, 288
and 256, for 757, 676 and 1,025 CPU s.

5. Attempts at lock on transistors
==================================

The following runs of the loop bench at tt were made. None reached 20 locked
cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Setup
     - Outcome
   * - 1
     - first DAC window, one open run with a fine-word step at cycle 5, close
       at cycle 3
     - open run measured 953 MHz and a gain ten times too high while VREG
       was still settling from its unloaded start; stopped
   * - 2
     - rescaled DAC, first DTC, two open runs to cycle 10, close at cycle 10
     - open runs gave 866.2 MHz at fine word 1966 and 43.8 kHz a fine LSB,
       corrected to 1881. The divider's hold was not reached, the first edge
       came 3 ring cycles after restart, and the detector reported the
       divider late for about 65 cycles while the integrator ramped. The sign
       was toggling by cycle 95, still in gear 1, when the run was lost
       before its waveforms were written
   * - 3
     - second DTC, divider reset raised after start, ``rshunt``
     - the open runs read 974.6 MHz and 4.3 kHz a fine LSB because the shunt
       starved the DAC, and the corrected fine word fell outside the DAC
       range, so the run stopped before closing the loop
   * - 4
     - as run 3 without ``rshunt``
     - the CI run of this revision, stopped by the bench's 50-minute limit
       before the end of the closed run

5.1 Run started in lock
-----------------------

The bench ``locked`` holds the whole transistor deck with the logic in
d_cosim in lock at N.F = 17.25 for 25 closed reference cycles in the last
gear (gear 3 of the three-gear logic, gear 5 since note 6.9), at 200 time
steps a ring cycle (5.8 ps). It derives its start at its corner from the
runs below, one ngspice run at a time, and every later run starts from the
node voltages of an earlier one. The table gives the runs from
revision d86daee on.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Run
     - Step
     - Purpose
   * - fits
     - –
     - the settling run's fits at the corner (section 4.3): detector trip
       point behind the DTC, DTC step, gain and offset, ring band and preset
       fine word; the ring's slope at 862.5 MHz times the DAC unit gives the
       gain in Hz a fine LSB
   * - core
     - –
     - operating point of the core alone (bias, DAC, filters, LDO, DTC and
       detector) at the held pins, the DAC at the code nearest the preset
       word
   * - quiet
     - 50 ns
     - 5 us from the core's operating point with every other node at 0 V
       (``uic``), the ring off, the reference still, the pins held, and VREG
       loaded by a kit poly resistor that draws the ring's fitted current
   * - open
     - 20 ps
     - five cycles with the ring on and the resistor gone, the DAC pins held
       at the code with the dither unit off
   * - meter
     - 5.8 ps
     - one reference period of a still run again, for the ratio of the
       ring's frequency at the two steps, from 2.5 ns after the save point
       (note 5.6)
   * - still
     - 20 ps
     - only when the lock word lies more than 48 fine LSB from the code read:
       seven cycles at the code nearest the lock word, DAC pins held
   * - settle
     - 20 ps
     - the lock word with the modulator running, from the last still run,
       4 to 10 cycles by the step and the settling ratio, and 56 ns on past
       its save point, beyond the divider edge that the closed run starts on
   * - closed
     - 5.8 ps
     - 25 closed cycles, from the settle run's state

Until revision eb94b5b a hand-over run at 5.8 ps repeated the settle run's
state up to the divider edge that the closed run starts on.

A restart writes every circuit node of a streamed raw file at one time point
as ``.ic`` lines, 8 ns before a rising reference edge, where the reference,
DTC, detector and logic pins are quiet. The operating point of the restart
holds those nodes and solves only the devices' internal nodes, so it takes
about 2 s. At the same time step a restart follows its source within 0.24 ps
over 58 ns. The logic restarts from reset, writes its presets, and replays
the source's open cycles on its setup clock, so its modulator state matches
the saved DAC. Its pins hold the saved levels until then. In a still run the
bench's logic wrapper holds the DAC pins at the code and the dither unit off
for the whole run, so VREG settles to one level instead of moving with the
modulator by up to 0.3 mV a cycle.

A still run's frequency is taken at 20 ps for each of its last three cycles.
When they still close in on a level by a near-constant ratio a cycle, the
geometric tail is added. The sum is scaled by the step ratio that the meter
run measures over the last cycle. The lock word comes from the reading
nearest 862.5 MHz, with the secant of two still codes when there are two,
else with the fitted gain. The settle run lasts as many cycles as the last
settling ratio needs to close the step from the still code to a quarter of a
fine LSB.

The divider runs free through the open runs (its reset pin is held low), so
no restart is needed at hand-over. The closed run writes the close on the
last setup edge and starts in the last gear through the gear override of the
test register, with the integrator at the lock word. A shift of the
reference against the saved state moves the DTC edge and leaves the
free-running divider edge, so the first closed error falls by the shift. The
settle run holds the DTC edge of the first closed cycle (the open runs hold
the DTC at that code) and the divider edges that a shift can take, at 20 ps.
The meter run pairs its DTC and divider edges with those of its 20 ps
source, and the median offsets and the step ratio move the settle run's
edges to the closed run's step, from which the shift is taken.

The closed run's figures are defined as follows. A divider period counts as
wrong when the ring edges between two divider edges differ from the modulus
on the divider's pins at the first edge. A cycle counts as a sign error when
the decision that the logic captured at the falling reference edge disagrees
with the edge order at the detector's pins, judged only outside 5 ps of the
trip point, or when the fine word moves against that decision; each move is
rebuilt from the logged words and the filter gains. The locked window is the
last 20 cycles of the trailing run within 50 ps of the trip point. TIE is
taken over the clk_out edges of that window against a fitted line, and the
reference spur from a fitted sinusoid at 50 MHz. The mean ring frequency
over the closed cycles is printed as an offset from 862.5 MHz in ppm, which
tells how far the start word was from lock. The model is then replayed with
the closed run's own logic pins from the same start state
(``kazclk/replay.py``), and its TIE over the same window
(``replay_tie_ps``) and the difference from the run's
(``replay_difference_ps``) are printed. No row holds the difference yet.

5.2 Failures met in the run started in lock
-------------------------------------------

ngspice's own state save (``snsave`` and ``snload``) does not serve. A
snapshot keeps the transient's maximum step, so the closed run could not
change it, XSPICE models are not restored, and ``snload`` sources the deck
again and runs its control section. The restart uses ``.ic`` from a streamed
binary raw file instead.

The ring runs faster at the closed run's step than at the open run's: 505
ppm at 846 MHz and 634 ppm at 944 MHz at tt (12 to 15 fine LSB), measured by
restarting one state at both steps. A word measured at 20 ps is therefore
corrected by that ratio, and until revision 3ac626e every phase prediction
was checked by a probe at 5.8 ps. Taken first over the probe's whole first cycle, the ratio was biased
by the shifted DAC updates of a shifted reference. Over the 2 ns, and later
the 7 ns, before the probe's first reference edge it scattered by 150 to 300
ppm (4 to 10 fine LSB): 662.6 and then 947.2 ppm in two attempts at ss, 514
to 663 ppm over the corners. The 20 ps run's ring periods scatter by about
1 ps (400 to 1,800 ppm a period against the same state at 5.8 ps), so a
window of a few periods cannot give the ratio to one LSB. The ratio then
came from a fine run, the source's 35 ns continuation restarted at 5.8 ps
with the same logic and reference, by line fits to the ring edges of both
runs, and from revision 396a1b7 from a meter run over one reference cycle
of a still run.

The divider's first count after its release is about two ring cycles short
of its modulus (16 ring edges at modulus 18, 14 at 21), so with the logic's
release on the rising reference edge its first edge came 1.3 ns before the
next reference edge and 3 to 7 ns before the DTC edge, which no DTC code
reaches. A longer first modulus was tried and dropped because the count did
not follow it. The divider now runs free and the reference is shifted
instead. The normal start has the same offset at its hand-over, where section 6
of the architecture asks for a phase error within one ring period; it is not
fixed here.

The cold operating point of the whole deck fails its Newton, gmin and
source steps at every corner and ends in ngspice's 10 us transient operating
point, after 40 s to 10 minutes. That transient leaves the DAC gate filter
(2.3 Mohm and 20 pF, 46 us) and the bias outputs where they happen to be
when the DAC's start-up window closes. In three of ten cold runs at tt the
gate filter sat 260 mV below its input, vref 32 mV high and the ring 11 %
fast (941 MHz at code 32 against 848 MHz at code 31 in the other state), and
the ring drifted by about 1 fine LSB a cycle as the filter recovered. A
300 us transient operating point (``optran``) alone took more than 15
minutes, and a 10 us one without the Newton, gmin and source steps failed at
ff with the new LDO (time step too small), where ngspice's own sequence
succeeds. A shunt of 1e12 ohm on every node did not make the Newton steps
converge. ngspice's own sequence followed by a 300 us quiet run converged
at tt in 102 s, but at ss and ff it had not converged after 10 minutes and
was stopped, which is the stall that a designed start has to avoid. A supply
ramp from 0 V over 1 us (``uic``) was tried next. At ff the 300 us quiet run
then took 288 CPU s and vref was still 8 mV below its final value at its end
(time constant 66 us through the DAC gate filter), and at ss it reached only
40 us in 9 minutes. The core alone (bias, DAC, filters, LDO, DTC and
detector, with the reference still) has no bistable loop that Newton has to
settle, and its operating point converges in 3 to 6 CPU s at every corner.
The quiet run now starts from it with ``uic``, every other node at 0 V and
the logic holding its pins, and runs 5 us (8 to 74 CPU s). At ss vref ended
34 uV from the core's value and VREG 40 uV, and no node of the core's state
lies outside the rails.

The settling run's presets in an earlier table of this bench predate the new
reference, DAC and LDO. At tt the deck ran at 811.8 MHz at band 10 and word
2509, and the lock word came out at 3842. The bench now takes the band, the
preset word, the detector trip point and the DTC presets from the settling
run's fits at its own corner. The fits place the transistor deck 1.0 to 1.4
% fast (874.1, 872.6 and 870.9 MHz at tt, ss and ff, open runs at 20 ps),
and the fitted gain was 31 % above the measured secant at ss (38.7 against
26.7 kHz a fine LSB). The cause of either difference was not traced. The
start therefore needs two or three settle runs, and the bench allows four
attempts.

A settle run of seven cycles still lags its word step. After a step of 262
LSB at ss the ring fell from 867.6 to 862.9 MHz over the 60 to 140 ns in
which its frequency was measured, and after 90 LSB it was still falling by
0.2 MHz every 20 ns at the end. The lag biased every secant, so the gains
found at tt were 42.1 and then 65.3 kHz a fine LSB and at ss 28.9, 48.6 and
5.9 kHz, and the words wandered (886, 864, 872 and 883 at tt) instead of
converging. The settle runs now hold ten cycles, the gain is a line fit over
every measured word, kept only within a factor of two of the fitted gain,
and after three attempts the closed run starts at the last word with its
error printed, so that the count and sign checks are still made. Even
without a step the frequency over four cycles at 20 ps scatters by about
0.15 MHz, 3 fine LSB at ff (862.40 and 862.66 MHz at words 912 and 914,
where the fitted gain gives 0.10 MHz), so a start within one LSB is reached
only by chance with this method.

The fine run's 35 ns can hold a single divider edge, and the shift was
predicted from the last two. At tt the run of revision f8d90c9 stopped there
after 33 minutes. The edges ahead are now extended by the divider period of
the run that the fine run restarts (revision adaf446, not yet run).

Even from a settled operating point VREG keeps creeping after the ring
starts, by about 0.3 mV over 300 ns at tt, as the LDO moves from its
unloaded state. A load current on VREG during the operating point only was
tried, and it moved the DAC's bias into the wrong state, so it was dropped.
The 13 open cycles leave a drift that the closed run's first cycles show.

An operating-point run and a run at the closed step cost about 5 CPU s a
simulated ns at tt on the machine of the runs up to L11 (about 26 ms a time point, 3.3 Newton
iterations, three quarters of it loading the BSIM4 devices), so the closed
run alone takes about 2,300 s, more than the plan's 35 minutes for the whole
bench. ``bypass`` saved 12 % and was not kept.

The cost up to revision 3ac626e was measured on the runs themselves rather
than on separate short windows. KLU is in use in every run (the logs name it as the linear solver).
The quiet run fell from 270 to 350 s to 8 to 99 s with the start from the
core. The open runs were kept at 13 cycles, because at ss the ring was still
rising by 0.5 MHz every 20 ns at 140 ns after its start. A fine run costs
about 150 s, a settle run of ten cycles 350 to 460 s and a probe 190 to 250
s. Before its closed run a corner takes about 33 minutes, and the closed run
of 25 cycles at 5.8 ps about 40 more, about 73 minutes in all. That is
above the 45 minutes that one corner may take within the CI's hour, and no
cut that leaves the circuits, the step and the 25 cycles alone was found
that closes the gap. The bench's limit stays at 45 minutes, so in CI every
corner stops by time-out before its closed run and the four rows of the
bench stay pending. Its figures come from ``signoff sim`` runs (section 5.3).

The figures below are from the schematic, by ``signoff sim`` or scratch runs
of the bench's own decks. The runs up to revision 3ac626e read the lock word
with the modulator running. The modulator's code moves by one unit between cycles, which moves
VREG by up to 0.3 mV (about 15 fine LSB) from one cycle to the next, and a
reading over four cycles missed the lock word by -5 to +7 LSB at tt (878.4
and 890.7 against 883.3, which the closed run of revision f6810be gave from
its own mean frequency). From revision 396a1b7 the bench's logic wrapper holds
the DAC pins at a code with the dither unit off while the frequency is read,
and the lock word comes from still codes.

With the ring started on an unloaded LDO, VREG fell by 45 mV in the first
cycle and was still 0.2 mV low after 13 cycles. A kit poly resistor from
VREG in the quiet run, sized for the ring's fitted current, took the first
dip to 1.8 mV, and VREG came within 0.02 mV a cycle after three cycles.

After a step of four codes a still run's cycle values close in by a ratio
of 0.38 to 0.5 a cycle (0.38 to 0.47 at ss), and after five cycles the
reading still lay 15 to 20 LSB from the level it was heading for. The
reading now adds the geometric tail of its last three cycle values, and
the second still run holds seven cycles. Beyond that tail, VREG at one code
keeps a slow part that follows the LDO's recent history: at tt, code 14
read 862.54 MHz at 20 ps after seven cycles from code 18, and 862.75 MHz
five cycles after the ring's start (revisions d86daee and 87a0583). Each
closed run then settled about its own reading's lock word (885 against
883.5, and 878 to 879 against 879.2), so the reading holds the state that
the closed run starts from.

The settle run was first continued in parts while VREG moved by more than
10 uV a cycle. With the modulator running VREG moves by up to 0.2 mV a
cycle, so every part ran. Its length now comes from the word step and the
last still run's settling ratio, 4 to 10 cycles.

The first meter run ended 1 ns after its window, which held no ring edge
past the window's end, and the reading failed. Runs now end 2.5 ns past a
window.

The shift taken from the fine run's DTC edge and the divider edges of its
20 ps source, extended by the source's last divider period, missed by 37.6
ps at tt (probe error -2.25 ps against a trip point of 35.31 ps). The
divider edge ahead lay outside the 35 ns fine run, and the extension used a
period taken at the other step. The hand-over run now holds that divider
edge at the closed run's step, and the closed run's first error came 2.07
ps from the trip point at tt without a probe.

A settle run at a 40 ps step took 31 % less CPU than at 20 ps over 40 ns,
but the ring ran 1,618 ppm slower there and VREG ended 77 uV (about 4 LSB)
away, because the ring's current follows its simulated frequency. The
settle runs stay at 20 ps. ngspice's ``bypass`` saved 7 % of a probe run and
moved ring and clk_out edges by up to 2.6 ps within 20 ns, so it is not
used.

The closed run of 25 cycles is 91,000 to 92,000 time points at 200 steps a
ring cycle. On the machine of the runs up to L11 it took 2,260 CPU s alone
and about 2,520 s beside the other runs, more than the plan's 35 minutes of
one core, and the whole bench 61 to 64 minutes beside other runs. On the
machine of run L12 the same deck takes 12.5 to 14.5 ms a time point, and the
whole bench 26 to 30 CPU minutes a corner (section 5.3).

5.3 Runs of the bench locked
----------------------------

Every run of the bench ``locked`` is listed below, with its revision's
start, its outcome and its CPU time. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Run
     - Setup
     - Outcome
   * - L1
     - tt and ff, ngspice's 10 us transient operating point without the
       Newton steps, 300 us quiet run, presets from a table
     - tt failed in the DTC fit after 14 s, probably because a second run
       had been started in the same folder; ff failed in the quiet run's
       operating point (time step too small) after 120 s
   * - L2
     - tt, ss and ff, ngspice's own operating-point sequence, 300 us quiet
       run, presets from a table
     - tt: operating point 101.6 s, quiet run 115.7 s (376 points), open
       run 460.7 s (14,831 points) at 811.8 MHz for band 10 and word 2509,
       lock word 3842; stopped after 1,114 s. ss and ff: operating point
       not converged after 630 s, stopped
   * - L3
     - ss and ff quiet runs only, supply ramp from 0 V over 1 us, ``uic``
     - ff 288 CPU s for 300 us, vref 8 mV from its final value; ss 40 us in
       9 minutes, stopped
   * - L4
     - tt, ss and ff, start from the core's operating point and the
       settling run's fits, ratio from the probe
     - every corner reached its open run: core 2.9 to 5.6 s, quiet 7.6, 73.8
       and 9.1 s, open 436 to 497 s (14,830 to 15,038 points); ratios of
       662.6 and 947.2 ppm at ss in two attempts; stopped for the fine run
   * - L5
     - as L4 with the ratio from a fine run, seven settle cycles, four
       attempts
     - tt words 1139, 886, 864, 872 at 874.07, 863.41, 861.97, 861.76 MHz,
       no start within one LSB after 1,896 CPU s of runs past the fits; ss words 2290,
       2028, 1938, 1975, last secant 5.9 kHz a fine LSB, no start; ff words
       1078, 916, 912, 914 at 870.94, 862.72, 862.40, 862.66 MHz, last lock
       word 910.9, no start; the ratio held 456 to 729 ppm over the corners
   * - L6
     - revision f8d90c9: ten settle cycles, gain from every measured word,
       closed run after three attempts whatever the start
     - tt words 1139, 886, 878 at 874.07, 862.84, 861.92 MHz, last lock
       word 890.7; stopped before the probe because its fine run held one
       divider edge (1,707 s wall, 1,618 CPU s of runs past the fits). ff
       words 1078, 916, 914 at 870.94, 862.62, 862.63 MHz, last lock word
       911.5; stopped the same way (2,018 s wall). ss words 2290, 2028, 1997
       at 872.65, 863.59, 862.10 MHz, last lock word 2008.3; closed at 1997,
       11 LSB from that estimate, reference shifted 17.09 ns, probe error
       42.07 ps against a trip point of 49.59 ps. Closed run: first error
       0.06 ps from the trip point, 0 count errors in 25 divider periods, 0
       sign errors in 24 judged cycles (22 outside the 5 ps band), the
       detector reported the divider late in every cycle and the error
       reached 227.5 ps, so no cycle ended locked and no TIE or spur was
       taken. Closed run 2,382.7 CPU s and 93,125 points; the whole bench
       4,361 CPU s, 159,457 points and 4,369 s wall
   * - CI
     - revision 4d37480 (adaf446 included), the three corners side by side
       with the other benches of ``signoff run``, limit 45 minutes
     - every corner passed its fine runs and probe and reached its closed
       run: start words 878, 1997 and 914 at tt, ss and ff, none within one
       LSB of the estimated lock, probe errors -2.25, 32.37 and 16.52 ps;
       every corner was stopped by the 45-minute limit inside its closed run
   * - tt, 90 min
     - revision f6810be, tt alone in a scratch clone with the bench's limit
       raised to 90 minutes, beside an ff run of the same kind that was
       stopped unfinished
     - words 1139, 886, 878, last lock word 890.7; closed at 878, 12.7 LSB
       from that estimate, first error 1 ps from the trip point. 0 count
       errors in 25 divider periods, 1 sign error in 24 judged cycles, error
       up to 99.4 ps from the trip point, 0 locked cycles, so no TIE or spur.
       155,053 points, 4,487 CPU s and 4,488 s wall
   * - L7
     - revision 396a1b7, tt: still codes, preloaded VREG, hand-over at
       5.8 ps
     - open run at code 18 read 874.09 MHz with a step ratio of 601 ppm; the
       meter run ended 1 ns after its window and the reading failed (5.2)
   * - L8
     - revision 397132e, tt
     - codes 18 and 14, lock word 863.18 from readings without the settling
       tail; stopped in its closed run, which started about 20 LSB low, to
       free a core
   * - L9
     - revision 17ce4b0, tt, ss and ff, tails extrapolated, settle run
       continued in parts
     - lock words 883.53, 2011.18 and 913.24; every settle part ran (5.2);
       every corner stopped before its figures, for L10
   * - L10
     - revision d86daee, tt, ss and ff, trip point behind the DTC (4.13),
       ring fit before note 4.12, two still codes, limit raised to 90
       minutes in scratch clones only
     - tt: start word 884 (estimate 883.53), first error 2.07 ps from the
       trip point, 0 count and 0 sign errors, 25 locked cycles, error up to
       38.71 ps, TIE 30.69 ps, spur -70.23 dBc, 3,739 CPU s. ss: 2011, 3.51
       ps, 0 and 0, 25 locked cycles, TIE 22.94 ps, spur -57.60 dBc, 3,824
       CPU s. ff: 913, 11.59 ps, 0 and 0, 15 locked cycles, error up to
       57.09 ps, so no TIE or spur, 4,052 CPU s
   * - L11
     - revision 87a0583, tt, ss and ff, ring fit of note 4.12, one still
       code, limit raised to 90 minutes in scratch clones only
     - tt: code 14, start word 879 (estimate 879.20), first error 0.60 ps,
       0 and 0, 25 locked cycles, error up to 39.39 ps, TIE 55.83 ps, spur
       -52.06 dBc, mean frequency -27.9 ppm, 116,177 points, 3,636 CPU s.
       ss: code 32, 2008 (2007.93), 0.30 ps, 0 and 0, 25 locked cycles,
       TIE 22.64 ps, spur -55.61 dBc, +46.8 ppm, 3,692 CPU s. ff: code 43,
       2707 (2706.73), 0.06 ps, 0 and 0, 25 locked cycles, TIE 40.65 ps,
       spur -59.00 dBc, -24.1 ppm, 3,816 CPU s
   * - CI
     - revision ccecca7, the bench of L11, the three corners beside the other
       benches of ``signoff run``, limit 45 minutes
     - the same lock words as L11 (879.20, 2007.93 and 2706.73); tt and ss
       started 170 s and ff 469 s after the sign-off began, and every corner
       was stopped by the limit inside its closed run; CI took 3,181 s
   * - L12
     - revision 201939b, the bench of L11, tt, ss and ff side by side by
       ``signoff sim`` in scratch clones (limit raised to 90 minutes there,
       not needed), on the machine that CI now runs on, with no other load
     - the same start words, first errors, counts, signs and figures as L11
       at every corner: TIE 55.83, 22.64 and 40.65 ps, spur -52.06, -55.61
       and -59.00 dBc, 7, 13 and 12 dither-unit toggles in the window. Closed
       run 91,089, 92,860 and 91,037 points in 1,136.0, 1,323.8 and 1,316.6
       CPU s; whole bench 116,177, 120,122 and 116,164 points, 1,536.3,
       1,772.5 and 1,780.6 CPU s, and 25.3, 29.3 and 29.4 minutes of wall
       time
   * - CI
     - revision 6cbf81e, the bench of L12, the three corners beside the other
       benches of ``signoff run`` on a fresh clone with an empty HOME, limit
       45 minutes
     - the figures of L12 at every corner; count_check, sign_check and
       ref_spur met at tt, ss and ff, det_jitter missed at tt and ff. tt and
       ss started 112 and 120 s and ff 335 s after the sign-off's first
       bench, and ended after 39.3, 40.0 and 37.5 minutes; 2,348.7, 2,391.5
       and 2,288.0 CPU s, of which the closed run 1,545.4, 1,547.5 and
       1,474.2 s. CI took 2,600 s and ended SIGNOFF OPEN
   * - CI
     - revision c4663f4, the same bench (dead code removed), run as the
       CI of 6cbf81e
     - the same figures at every corner. tt and ss started 124 and 128 s and
       ff 397 s after the sign-off's first bench, and ended after 40.8, 41.8
       and 42.2 minutes, 2.8 minutes inside the limit at ff; 2,452.2,
       2,519.0 and 2,554.3 CPU s. CI took 2,942 s and ended SIGNOFF OPEN
   * - L13
     - the logic with the damped dither modulator on the manual path
       (design notes 6.7), otherwise as L12, three corners side by side
     - count and sign errors 0 at every corner, TIE 28.29, 14.24 and
       28.14 ps, reference spur -68.75, -57.13 and -60.02 dBc; 2,350.4,
       2,405.4 and 2,539.3 CPU s beside the model and logic benches' runs
   * - CI
     - revision f3f5b74, the logic of L13, time-out 50 minutes
     - the same figures as L13 at every corner. tt and ss started 165 s and
       ff 390 s after the CI's start, and ended after 39.5, 41.4 and 40.6
       minutes; 2,370.6, 2,480.4 and 2,444.0 CPU s. CI took 3,076 s and
       ended SIGNOFF OPEN

From revision d86daee every corner holds its closed run about the trip
point with no count or sign error, and the first closed error lies within
12 ps of the trip point. The mean frequency of the closed runs of L11 lies
within 47 ppm of 862.5 MHz, about one fine LSB, so the still-code reading
brings the start within about one LSB of the lock that the closed run finds.
The TIE of L11 exceeds 40 ps at tt and ff, while L10 gave 30.69 ps at tt from
start word 884; section 5.5 traces it to the DAC's dither sequence. The TIE
plot ``doc/plots/tie_locked_tt.png`` (``make plot-tie``, drawn by
kazclk/tieplot.py) is from the CI run of revision f3f5b74 at tt, with the
damped modulator of note 6.7 (28.29 ps).

On the machine of the runs up to L11 the bench took 61 to 64 minutes of one
core a corner beside other runs, of which the closed run was about 42
minutes (about 91,600 time points at 27 ms), above the plan's 35 minutes, so
its limit was held at 45 minutes and in CI every corner stopped in its
closed run. On the machine of L12, which CI now runs on, the same decks give
the same figures at 12.5 to 14.5 ms a time point with three runs side by
side, and the bench takes 1,536 to 1,781 CPU s a corner (26 to 30 minutes),
within the plan's 35. Beside the other benches in CI it takes 2,288 to
2,392 CPU s (38 to 40 minutes) in the CI of revision 6cbf81e and 2,452
to 2,554 CPU s in that of c4663f4, above the plan's 35, and ended 2.8 to
7.5 minutes inside its limit of 45 minutes. A machine about 7 % slower
than this one under the same load would stop the ff corner by time-out
and fail the sign-off. Cuts that were
measured but not made, and are no longer needed: the hand-over read from the
settle run at 20 ps with its divider edges scaled by the step ratio (0.3 ps
from the 5.8 ps edges in one comparison at tt, about 100 s saved on the
earlier machine), a meter run over half a cycle (about 70 s) and the trip
fit beside the DTC fit (about 50 s).

The CI host's run of revision 3fcd282 ended SIGNOFF FAIL after 3,132 s of
wall time, against 2,942 s for the same benches on this machine. Its
printed tail holds only the notes and the verdict, so the failed item is not
known. The likeliest cause is the ff corner of this bench stopped by its
45-minute time-out on a host about 7 % slower. The time-out was then raised
to 50 minutes, and to 90 minutes in revision eb94b5b, after the bench took
3,677 CPU s at tt on a loaded machine (note 7.9). CI now prints the failed
items that are not on the pending list however its run ends, and it does not
repeat them.

5.4 Plot of a run without a locked window
-----------------------------------------

The TIE plot fell back on the last 20 cycles of a run without a locked
window, but the bench wrote its detector errors only when it found a locked
window, so the fallback could never draw. The plot also read the closed
run's waveforms again with a fixed supply of 1.8 V. The bench now writes the
detector errors of every closed run, and the last cycles' TIE when it finds
no locked window, and the plot reads only those files.

5.5 TIE from the DAC's dither sequence
--------------------------------------

The TIE of the run on transistors alone wanders by about 27 ps with a period
near 150 ns at tt, and its peak to peak ranges from 22.64 to 55.83 ps over
the corners and start words (runs L10 to L12). kazclk/dither.py estimates
the TIE that the DAC alone would cause: the code plus dither unit that the
logic logged for every closed cycle, held from the rising edge on which the
DAC took it, through the DAC filter's pole pair from the dac bench (6.17,
4.70 and 8.17 MHz, Q 0.66, 0.66 and 0.67 at tt, ss and ff), scaled by the
ring's fractional change for one DAC unit from the bench's own fits (ring
gain times DAC unit: 0.320, 0.267 and 0.339 % at tt, ss and ff), and
integrated into phase. The estimate is a calculation on the logic's log of
a schematic run, not a simulation; the measured TIE is the schematic's.
Over the logged cycles of the L12 closed runs, both against their own
fitted line, it gives the following. The measured figures
here are over 19 of the 20 locked cycles, those that the log covers, so they
differ from the bench's TIE.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 22 18

   * - Corner
     - Lock word (low bits)
     - Estimate from the DAC (ps pp)
     - Measured, same edges (ps pp)
     - Correlation
   * - tt
     - 879 (47)
     - 53.20
     - 56.24
     - 0.908
   * - ss
     - 2008 (24)
     - 19.11
     - 21.30
     - 0.819
   * - ff
     - 2707 (19)
     - 40.59
     - 39.89
     - 0.927

The rest of the TIE (3.3 to 6.5 ps rms of difference) is left to the
detector's limit cycle through the fine word, the DTC's residue and the
supply. The jitter is therefore the deterministic jitter that the
architecture's section on risks foresees from the dither of one unit, 20 to
40 ps depending on the low bits of the lock point, here up to 56 ps. Its
fix is the choice of the poles, the LDO bandwidth and the modulator's noise
transfer for the least worst-case TIE over all 64 low-bit values, which
needed the phase-domain model's sweep, which was not built then, and
det_jitter stayed pending at tt and ff with its figures. The damped modulator
of note 6.7 later brought the TIE to 28.29, 14.24 and 28.14 ps at tt, ss and
ff, within the limit at every corner, without that sweep. The sweep is now
built (note 7.10). Command, for the closed run of a corner (unit ratio,
pole, Q):
``python3 -m kazclk.dither build/signoff/kazclk.sim.locked/spec/locked/tt/closed 0.0032005 6.17e6 0.66``.

5.6 Meter window at ff
----------------------

In the CI run of revision eb94b5b the run on transistors alone stopped at ff
with "a phase was asked for outside the ring edges". The meter run's
frequency window began 1 ns after its restart point, while the ring's first
rising edge after the restart came at 1.081 ns (ring period 1.157 ns at ff),
so the window began before the first edge and the phase at its start could
not be interpolated. The window now begins 2.5 ns after the save point, more
than one ring period at 450 MHz, in both the still run and its meter run.

5.7 Lock word across a DAC code
-------------------------------

With the later window the run at ss no longer locked. Its lock word,
2013.25 from the still reading at code 32 and the fitted gain, lies 35 fine
LSB below that code, across the DAC's 31-to-32 carry, whose step differs
from the mean by the DAC's DNL. The closed run started 2.88 LSB from where
its words went and held no locked cycle (scratch run of 22 December 2026,
schematic). A still reading is now taken again at the code the first
estimate falls in whenever that differs from the first code, so that two
readings bracket the lock word, and the word is interpolated on their
secant. Taking the word from the lower reading with the fitted gain alone
was tried first and failed at tt and ss, where the closed runs started 2.00
and 1.68 LSB low (readings at codes 14 and 13 at tt, 32 and 31 at ss); the
secant of the same readings gives 879.67, 2006.73 and 2708.17 at tt, ss and
ff, between the words that the two failed starts at ss drifted towards. The
second still run costs about 100 CPU s a corner.

5.8 Second still reading without a resolved tail
-------------------------------------------------

In the CI rehearsal of revision 9c35d61 the run at ss (schematic, whole
deck) held no locked window. Its first reading at code 31 put the word below that code, and the
second still run, seven cycles at code 30, resolved no settling tail,
because its last cycle change lay below the 100 kHz noise bound. The
reading then took the mean of its last two cycles, 862.481 MHz, while VREG
still closed in at about 0.65 a cycle, and the lock word came out 1920.55.
The closed run started at word 1921, ran 87 ppm slow and drifted to 94 ps
from the trip point. Revision e5fa290 rerun at ss resolved a tail at the
same step (ratio 0.639) and started at 1927 with 25 locked cycles, so the
reading had hung on the noise bound. The closed runs of both revisions
settled towards a word near 1925.

The second still run now holds 12 cycles, which leaves 0.65^12 (0.6 %) of a
code step at ss whether or not a tail is resolved. With it the second
readings gave lock words 880.55, 1924.26 and 2708.23 at tt, ss and ff, the
closed runs started within 1.5 ps of the trip point, ran 15, 25 and 39 ppm
slow and held 25 locked cycles at every corner, with TIE of 14.99, 19.12
and 25.07 ps over a window 19.5 cycles long (``signoff sim`` at each corner,
24 December 2026, schematic; note 5.9).
The longer run adds about 200 CPU s a corner, and the bench took 2,366 to
2,568 CPU s a corner with the three corners side by side.

5.9 TIE window past the end of the closed run
---------------------------------------------

The bench took its TIE window from the reference edge 20 cycles before the
last detector error and ran it one reference period past the last reference
edge. The closed run stops about 11 ns after that edge, so the window held
337 output edges, not the 345 of 20 cycles at N.F = 17.25, at every corner
of the CI rehearsal of revision 313eb76. The window is now the last 20 whole
cycles, from reference edge 5 to edge 25 of the closed run, and all 21
errors at those edges must be locked. The bench fails when the window is
not 20 reference periods long, or when the output edges end inside it.

Read from the saved waveforms of that rehearsal, the whole window gives
20.71, 18.18 and 24.88 ps at tt, ss and ff, where the short window gave
14.99, 19.12 and 25.07 ps. The earlier whole windows of the same record
start at closed cycles 1 to 4. At ff they read 39.00, 30.94, 31.10 and
31.11 ps, and every cycle of the record lies within 50 ps of the trip
point. ``signoff sim`` of the bench at tt on the revision with the new
window gave TIE 20.71 ps, the model replay 18.71 ps (difference 2.00 ps,
4.79 before) and the reference spur -58.28 dBc (-61.01 before). It took
2,504 CPU s and 125,210 time points (24 December 2026, schematic).

6. Logic and model
==================

The logic's start-up sequencer, searches, LMS, lock detector, standby and
register block were first written from one sequencer table, and the model's
Python twin of the logic from the same table at the same time. The logic
bench (cocotb around the RTL in Icarus, with the model's analog side at the
tt parameters of ``kazclk/params_tt.json``) then found the failures below.
Its first run gave 22 failed checks in 15 cases, and the CI run of revision
1c0d207 gave 0 in 18 cases. The logic of note 6.9 added cases for lock at
N.F = 9.0 and 18.0, a standby in the search after a loss of lock and a
frequency step that loses lock, 20 cases at revision eb94b5b (note 6.10
gives the case that fails there). The twin was rewritten after the RTL. The
shared case of ``tests/test_twin_rtl.py`` runs a cold start at N.F = 17.25,
lock, standby, wake and relock, then a write of N.F = 17.75 that loses lock,
a standby during the search that follows, a wake through a whole search and
lock, and the test fails on any difference in its 19 compared signals.

6.1 Training pattern of half a ring period
------------------------------------------

LMS was trained by adding half a ring period to the residue on alternate
cycles. A divider edge moves only by whole ring periods, so the pattern put
a phase error of about half a period on every other cycle. The loop saw a
dead zone that wide, balanced windows were faked and the gain error stayed
hidden. From a gain of 1921 against 3202 the gain reached only 1942 at lock.
The pattern now moves the DTC code and the divider edge together by one
whole ring period, where the moved code stays inside the eight taps, and the
loop is held in gear 1 until training ends. The gain then went from 1921 to
about 3150 in about 250 cycles (logic bench, model at tt).

6.2 Balanced window from one zero crossing
------------------------------------------

At N.F = 18.0 the phase ramped from +570 ps through zero inside one window
of 32 signs, which counted as balanced. Gear 3 was entered at the window's
mean, about 10 LSB from the lock word, and the phase then drifted by 7 to
11 ps a cycle, which gear 3's integral gain cannot pull in. Lock was still
declared on the 256 +/- 1 count with the detector 1 to 10 ns from its trip
point. A gear shift of the sequencer's loop now needs three or more changes
of sign in its window, and lock needed a count window with no run of 16
equal signs. Note 6.9 replaced that lock rule by sign sums over 64-cycle
parts of the count window.

6.3 LMS trained bit with a 40 % gain error
------------------------------------------

Training first ended after eight reversals of the update within 64 updates.
Sign-sign updates on an unlocked loop reverse often whatever the gain, so
the bit rose with the gain 40 % off, and lock did not wait for the gain.
Training now takes 16 LSB steps, then 2 LSB steps, and ends only after a
balanced window of 32 updates at each step size and no earlier than 512
cycles. A gain 40 % off moves every update the same way and cannot end it.

6.4 Divider modulus out of range
--------------------------------

N = 31 with a carry, or N of 30 and more with the training pattern's N + 2,
wrapped the 5-bit modulus to 0 or 1. The modulus is now held to 8 to 31, and
a ratio that the divider cannot reach (N below 8, or 31 with a fraction)
parks the loop with the calibration-failure flag when the LDO wait ends.

6.5 DTC offset for one ratio
----------------------------

The DTC offset register held the value that centres one ring period at
N.F = 17.25. At N = 9 the longer period saturated the DTC. The sequencer now
centres the range from the gain in use, round((8 step - gain/16) / 2). The
manual path keeps the register.

6.6 Wake retrained LMS
----------------------

Wake first restarted LMS training, which holds gear 1 for at least 512
cycles although standby keeps the gain. A wake from lock now keeps the
trained gain unless N or F was written since training. The relock of the
logic bench's standby case fell from 2,138 to 1,626 cycles.

6.7 Dither modulator overload
-----------------------------

One locked cycle of the band-boundary case lay 54.4 ps from the trip point
(logic bench, model at tt). A replay of the logic's outputs through the
model, by a scratch script that the project does not keep, split it into about 46 ps
from the dither modulator and about 8 ps from the model's DTC taps. The
modulator has one dither unit on a code that alternates by 16 LSB, so it
cannot make the swings that a (1 - z^-1)^2 transfer asks for, and its error
grew to 157 to 165 LSB (about 2.5 units) at low bits near 16 and 48. Swept
alone through the model's DAC filter and LDO over the 64 low-bit values by
the same kind of scratch script (model, tt parameters), the worst phase
wander was 75 ps. The model bench does not run this sweep yet. The feedback is now (3 e1 - e2) / 2, a
transfer of (1 - z^-1)(1 - z^-1/2), which holds the error within one unit
and the worst wander at 27.5 ps, and the case's worst cycle at 29.3 ps. The
low-frequency shaping is then first order, which leaves slower wander.

The damped transfer was then tried on the manual path too, which every
transistor bench drives, in ``signoff sim`` runs of one working tree (runs
L13). The run on transistors alone met det_jitter at every corner for the
first time, as the following table shows (schematic, whole deck), against
55.83, 22.64 and 40.65 ps with the double zero (CI of revision c4663f4).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure, run L13
     - tt
     - ss
     - ff
   * - tie_pp_ps
     - 28.29
     - 14.24
     - 28.14
   * - ref_spur_dbc
     - -68.75
     - -57.13
     - -60.02
   * - count and sign errors
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - start error (ps), dither toggles
     - 0.69, 12
     - 0.30, 16
     - -0.25, 13
   * - CPU s (closed run of it)
     - 2,350 (1,678)
     - 2,405 (1,641)
     - 2,539 (1,756)

The settling run at tt on the same tree balanced gear 2 about the fine words
890 and 906, entered gear 3 at 898 and then saw the divider late in every
cycle, its error growing from 20 to about 100 ps over 50 cycles while the
integrator crept from 898 to 899, so it held 0 locked cycles against 68 with
the double zero. Replayed alone in a scratch script over 4,096 cycles, the
damped modulator's mean output lies only 0.2 to 0.4 LSB below its input for
constant, alternating and random words, so the offset of the gear-3 entry comes from the loop with the DAC
filter and LDO, and its cause was not traced. The damped transfer then
became the default on both paths, and the register bit DOUBLE_ZERO selected
the double zero, which the settling run alone wrote, so acquisition through
the gears with the product's modulator was shown only by the model and the
logic bench (pending as dsm_paths at the time). Note 6.9 removed the
register bit and the choice. The logic has one modulator, which every bench
runs, and the settling run of note 4.14 acquires through the five gears with
it.

With the double zero selected by that register write, the settling run held
42, 68 and 0 locked cycles at tt, ss and ff (CI of revision f3f5b74),
against 68, 6 and 125 before. The modulator runs during the setup writes,
so the one extra write changes its state at the close. At ff gear 3 then
starts at fine word 2722, a few LSB below lock, every decision is late, and
gear 3's integral gain moves the word by less than one LSB in its 62 cycles.
This is the entry weakness of note 4.9 again, and lock_corners stayed
pending.

6.8 Cold lock and relock above their limits
-------------------------------------------

The model bench simulates at its corner the DAC window, the DTC, the bare
ring at every band, the loaded ring, the detector's trip point and a
start-up transient of bias, DAC and LDO, then runs the twin of the logic
around the model. Its figures miss the specification's 50 us and 20 us at
every corner. Four attempts are recorded in the following table (model,
from schematic block simulations at each corner).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - tt
     - ss
     - ff
   * - 1. Twin of the first sequencer table, cold lock / relock (us)
     - 61.16 / 33.32
     - 61.16 / 35.90
     - 61.16 / 33.32
   * - 2. RTL after notes 6.1 to 6.5, logic bench at tt, cold start cycles
     - 3,206 to 3,526 (64 to 71 us)
     - not run
     - not run
   * - 3. RTL after notes 6.6 and 6.7, twin aligned, cold lock / relock (us)
     - 66.04 / 26.76
     - 128.76 / 44.68
     - 64.76 / 33.16
   * - 3 with the DTC table of note 7.2, CI of revision 1c0d207 (us)
     - 67.32 / 31.88
     - 87.80 / 36.36
     - 64.76 / 33.16
   * - 4. Logic of note 6.9 and the DAC levels of note 7.9, bench ``model``
       on the working tree of 07:17 UTC, 22 December 2026 (us)
     - 68.60 / 29.32
     - 73.72 / 35.72
     - 69.88 / 28.68

At tt the cold lock is the bias wait (128 cycles), the LDO wait (640 cycles,
which VREG needs, 12.9 us at tt in the start-up transient), the band and DAC
searches (about 1,590 cycles with the serial divisions), LMS training (at
least 512 cycles) and the 256-cycle lock count. The plan's budget counts 3
us for bias and LDO and no training. The relock is the LDO wait again, set
by the LDO's slow internal filter rather than by the DAC, a 288-cycle
counting pass and the gears. At ss, training ended at cycle 3,015 but lock
came at 6,438 in attempt 3, because the lock rule of note 6.2 found a run of
16 equal signs in most gear-3 windows with the damped modulator of note 6.7.
The same rule granted no lock at all on the synthetic corner of
``tests/cases``, then a listed miss of ``tests/test_twin.py``. Attempt 4 has
the lock rule of note 6.9, which tolerates the modulator's wander, and reads
73.72 us at ss against 87.80 us, but it changed the gears and the DAC levels
too, and which change brought the figure down was not traced. The twin's
test of the synthetic corner
(``test_cold_start_locks_on_the_synthetic_corner``) now requires lock. The
start-up bypass of the bias filter (design review finding 15) and a wake
that does not wait for the LDO's filter are not built, so cold_lock and
relock stay pending with the figures of attempt 4.

6.9 Gears, dither and lock
--------------------------

The three-gear filter (Kp 32, 8 and 2 fine LSB, Ki 2, 1/2 and 1/64 LSB a
cycle), the two modulators and the run-length lock rule of note 6.2 failed
in the ways that the review of the corners landing gives (design review,
section 3, findings C1 to C3). The logic now has five gears, one dither
modulator and a lock rule of counts and sign sums. The logic registers
document gives every rule (sections 4 to 6), and this note gives the
reasons. The gears are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 30 36

   * - Gear
     - Kp (fine LSB)
     - Ki (1/64 fine LSB a cycle)
     - Use
   * - 1
     - 32
     - 112
     - acquisition from up to one DAC unit of error
   * - 2
     - 16
     - 56
     - settling
   * - 3
     - 8
     - 28
     - settling
   * - 4
     - 4
     - 14
     - settling, and the return from the last gear
   * - 5
     - 2
     - 4
     - tracking

The gains follow four rules.

* Ki times the loop latency D stays at most Kp/4 in every gear, so that each
  gear is damped. D is 3 to 4.2 cycles over DAC filter poles of 5 to 8 MHz,
  and gears 1 to 4 (Ki = 7 Kp/128) hold the rule up to D = 4.57 cycles. The
  model bench prints D at its corner and the margin of each gear.
* A balanced window needs a sign sum within +-4 of 32, and on the
  sequencer's path three or more changes of sign (note 6.2). It leaves at
  most 4/32 of the old Kp as frequency error, a quarter of the next gear's
  Kp because Kp halves each gear. The +-8 rule of the three-gear logic let
  gear 2 hand on 2 LSB, the whole of gear 3's proportional step.
* The integrator enters each gear at the window's mean of the whole fine
  word, integral and proportional parts together, which over a balanced
  window is the lock word. The entry of note 4.9 left the proportional part
  out and could start the last gear a few LSB from lock.
* The last gear's Ki is 4/64 = 1/16 LSB a cycle, against 1/64 before, so
  that it follows the dither's slow wander and the supply in 16 cycles an
  LSB. A larger Ki also raises the limit cycle at one more cycle of latency.

A run of 32 equal signs in the last gear steps the filter back to gear 4,
whether or not lock is asserted, and the next balanced window shifts it up
again. Further drops on the same run are described in note 6.12.

One modulator drives the dither unit on every path. The register bit
DOUBLE_ZERO and the choice between the double-zero and the damped transfer
of note 6.7 were removed. With L the six low bits of the word, possibly offset, and e1
and e2 the last two quantiser errors, it computes the following on every
rising reference edge.

.. code-block:: text

   v    = L + floor((3 e1 - e2) / 2)
   unit = 1 when v >= 32, else 0
   e    = v - 64 unit

Its noise transfer is (1 - z^-1)(1 - z^-1/2), and both errors stay within
one unit at every word. The +-16 LSB alternation on every cycle of the
earlier logic moved the DAC code across a carry at 50 MHz wherever the word
lay near a code boundary. The alternation is now +-24 LSB and acts only
near the unit's edges. It is switched on while the integrator's low bits
lie below 12 or above 51 and off while they lie between 20 and 43, and it
changes only after the second cycle of a pair, so the offsets always
cancel. Twenty-six
candidates of modulator and gains were tried in the model, and the best
reached 42.36 ps at tt for the worst 20-cycle TIE over the low-bit sweep,
above the 32 ps of row model_tie. That row stays pending at 44.60 ps at tt
with the logic as built (bench ``model`` on the working tree of 07:17 UTC,
note 7.10).

Lock is asserted when the filter is in gear 5, LMS has trained, a 256-cycle
count of divider edges from the entry into gear 5 reads 256 +-1, and the sign
sum of each 64-cycle part of that window lies within +-24. The count starts
again whenever the filter leaves gear 5 before lock. Lock is lost when a run
of equal signs that dropped the last gear goes on for 64 signs in gear 1
(note 6.12), when a count in lock is off by 2 or more, or when the integrator is at its clamp. A loss clears the
calibrated state and restarts the band search, so a standby entered during
that search wakes through the LDO wait and a whole search. The rule of note
6.2, no run of 16 equal signs in the count window, is gone, because the
modulator's wander makes such runs in ordinary tracking (note 7.7).

The first version of this loss rule cost the supply step. A ring step of
about 300 ppm or more in lock ended in a loss of lock and a whole search,
because its run of equal signs went on for 64 signs after the single gear
drop, while the three-gear logic rode 1,500 ppm in gear 2. Note 6.12 gives
the fix.

The model's robustness sweep (row model_lock_failures) cold-starts the model
with the twin of the logic at 8 ratios from 9.0 to 18.0 from 8 start states
each, with the ring phase, the fraction accumulator and the modulator's
state set, and counts the starts that do not lock within 10,000 cycles or
lose lock within 256 cycles after. It read 0 at tt, ss and ff in the CI
rehearsal of revision 9f7dbbe.

6.10 Logic bench case out_of_reach_high
---------------------------------------

The case out_of_reach_high sets N.F = 30.0 (1,500 MHz) as a target out of
reach and expects the calibration to fail. In the CI run of revision eb94b5b
it missed its five checks. With the DAC's simulated levels (note 7.9) the
model's band 15 at tt reaches 1,499.85 MHz near DAC code 57, so the
calibration succeeds and the loop locks. The case stays in the bench as a
listed miss, under the row logic_case_out_of_reach_high of the pending list,
which the logic bench reads. A listed case still runs and prints its misses
but stays out of the failure count, and a listed case that passes counts as
a failure, so that its row is removed. The new case
out_of_reach_above_top_band sets N.F = 31.0 (1,550 MHz) and holds the
calibration failure.

6.11 LMS gain wander near integer ratios
---------------------------------------

With the five-gear logic the worst fractional spur read -29.95 dBc at ss in
the CI rehearsal of revision 9f7dbbe, above the -30 dBc of row frac_spur,
which the three-gear logic had met at -30.28 dBc. The model's only random
input is the detector's noise (0.5 ps, half the trip fit's last bisection
step), drawn from a fixed seed, and CI uses seed 1. Rerun with seeds 1 to 10
on the parameters of that rehearsal, the worst spur missed the row in 1, 5
and 3 of the 10 seeds at tt, ss and ff, down to -27.63 dBc at ss (seed 3,
word 0xFC00, 0.73 MHz). These runs and the ones below are scratch runs of the
spur sweep of 22 December 2026 (model, schematic DTC table and DAC levels).

The tone sits at the fractional offset of words near an integer ratio, where
the residue walks the DTC's range in 64 cycles. There the sign-sign LMS, which
steered the tracked gain by one whole LSB on every cycle whose residue moved,
let the gain wander from 1,176 to 1,228 (about 2 %) over the record, and the
gain error left a sawtooth of phase at the fractional offset. With the gain
held at 1,195 over the same record the spur fell from -27.63 to -34.41 dBc.

After training the gain now steps by 1/8 LSB, with three bits kept below the
gain in rtl/lms.sv, while training keeps its steps of 16 and 2 LSB. The
candidates below were each run with seeds 1 to 10 (1 to 5 where n = 5) at
all three corners, and those that name no LMS step keep the whole-LSB
step. The figures are the worst spur at seed 1 and over the seeds, in dBc
at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Candidate
     - Seed 1
     - Worst over the seeds
   * - As built in revision 9f7dbbe (n = 10)
     - -30.40, -29.95, -31.31
     - -29.76, -27.63, -29.35
   * - Last gear's Ki 3/64 (n = 5)
     - -31.62, -30.84, -31.49
     - -31.62, -28.55, -30.63
   * - Last gear's Ki 5/64 (n = 5)
     - -32.74, -31.76, -31.07
     - -27.79, -26.07, -29.90
   * - Alternation of +-32 (n = 5)
     - -31.85, -33.76, -29.29
     - -31.04, -30.14, -29.29
   * - LMS tracking step 1/4 LSB (n = 10)
     - -33.30, -32.52, -33.00
     - -31.10, -31.28, -29.75
   * - LMS tracking step 1/8 LSB (n = 10)
     - -32.50, -34.32, -30.79
     - -32.20, -31.25, -29.50
   * - LMS tracking step 1/16 LSB (n = 5)
     - -33.23, -32.31, -30.54
     - -31.83, -31.96, -29.04
   * - LMS tracking step 1/8 LSB, Ki 3/64 (n = 10)
     - -31.74, -31.60, -30.77
     - -31.74, -30.55, -29.50

The step of 1/8 LSB is built, because it gives the best median over the
seeds at ss and ff (-33.15 and -31.12 dBc). The row is met at seed 1, but
at ff one seed of ten (seed 7) still reads -29.50 dBc at word 0xFC00. At ff
the gain holds within 0.3 % and the tone comes from the DTC table's INL:
with the fit's straight DTC law in place of the table, the same word read
-32.0 to -35.8 dBc over seeds 1 to 4 against -29.0 to -30.6 dBc with the
table. The DTC's INL is therefore what limits the row at ff. The extracted
DTC of the layout will replace the table, and the figure will be taken
again from it.

6.12 Gear ladder on a supply step
---------------------------------

A 50 mV supply step moves the ring by up to 1,500 ppm. With a single drop to
gear 4 on a run of 32 equal signs and a loss of lock when that run went on to
64, the model lost lock on any ring step of 300 ppm or more and searched
again for about 60 us. The logic bench's supply step case had been cut to
150 ppm for that reason, and is back at 1,500 ppm.

Each further 16 equal signs of a run that dropped the last gear now drop the
filter one more gear, down to gear 1, and lock is lost only if the run goes
on for 64 signs in gear 1 (rtl/lock_detector.sv). The count check in lock is
unchanged, so a step that slips reference periods is still lost within one
count window. The results of the model with the twin of the logic, locked at
N.F = 17.25 on the parameters of the CI rehearsal of revision 9f7dbbe, are
listed in the following table (scratch runs of 22 December 2026).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Ring step
     - Result at tt, ss and ff
     - Cycles back to gear 5 (tt, ss, ff)
   * - +150 ppm
     - ridden in gear 4 (gear 3 at ss), no loss
     - 66, 211, 97
   * - +1,500 ppm
     - ridden down to gear 1, no loss
     - 401, 303, 337
   * - -1,500 ppm
     - ridden down to gear 1, no loss
     - 327, 368, 304
   * - +-3,000 ppm
     - lost, and a whole search follows
     - none

The logic bench's cases supply_step_locked (1,500 ppm, no loss, band kept)
and frequency_step_loses_lock (1 %, lost within two count windows, search
and relock) hold this. The loss after 64 signs in gear 1 is not reached by
any logic bench case, because a step large enough for it slips reference
periods and is lost on the count first.

6.13 Waits at cold start and at wake
------------------------------------

The cold wait after en_dac and en_ldo stays the register LDO_WAIT, whose
reset value is now 10 (160 cycles, 3.2 us) for VREG with the start-up boost
of note 3.5.10, against 40 before. Wake has a register of its own,
WAKE_WAIT at address 0x10, sized for the LDO's own start, because standby
keeps the bias and the DAC's reference running. Its reset value was 6 (96
cycles) in this step and is 2 (32 cycles, 0.64 us) after note 6.19. Each
reset value is set in one place, registers.sv in the RTL and the constants
LDO_WAIT and WAKE_WAIT in the twin. The map of sixteen registers was full,
so the address is now 5 bits wide, and the loop bench's wrapper drives 5
bits too.

The model's start-up tables in kazclk/params_tt.json were taken with the ring
started 640 cycles after the enables at cold start and at wake. With a
96-cycle wake wait the ring's load step in the wake table, -10.7 mV for
about 50 ns, landed 540 cycles into the closed loop and cost the shared case
of tests/test_twin_rtl.py about 700 cycles of relock. The logic bench now
holds each table at zero from the end of the wait it runs, and writes
LDO_WAIT to cover the table's own settling (41 with today's file, 12.9 us).
The model bench's timeline() starts the ring after WAIT_WAKE at wake, so its
next tables match the new waits.

6.14 Band search on 32-cycle windows
------------------------------------

The binary steps count 32 cycles against the whole target N.F, fraction
included, and a bit is kept when its count is below 32. The last binary step
always counts an odd band and counts 64 cycles. The neighbour window then
counts the other band of that pair over 64 cycles: the band below when the
last band was fast, the band above (band 14 at band 15) when it was slow.
The band nearer 64 is kept, so both bands of the pair are judged on 64-cycle
counts and the case of two 32-cycle counts each off by one, which can choose
a band whose code for the target lies outside 4 to 59, cannot arise. The
band search and neighbour take 309 cycles against 405 before. The
difference of the two 64-cycle counts is kept as the band gap for the
re-centring of note 6.17.

6.15 DAC search without the final window
----------------------------------------

The search counts 256 cycles at codes 16 and 48, interpolates, and hands
over. The 512-cycle window at the interpolated code and the correction after
it (566 cycles) are gone. Three changes came with it.

* The interpolation, and the wake correction, divide in eighths of a code.
  The DAC holds the rounded code, and the integrator starts at the unrounded
  word. With the whole code as preset, the logic bench's case
  modulus_sequence (N.F = 15.6789) handed over at code 51 against a lock
  word of 49.9, gear 1 let the divider edge run early past the divider
  output's 3.74 ns high time, where the detector reads the sign the wrong
  way, and the loop never locked. With the eighth it locks.
* The divider is held for 16 cycles at the new code before it restarts,
  because the DAC jumps by up to 44 codes from the last count at code 48.
  The first version of the case wake_held_code_low jumped from 48 to 6,
  restarted more than 2 ns off, slipped in gear 1 and lost lock at the
  integrator's clamp.
* The numerator is held to +-511 counts, so that eighths fit the divider's
  18 bits. A count that far off gives a code far outside 4 to 59 either way.

The counts of 256 cycles left the interpolated word -1.04 to +0.99 codes
off the lock word over the second sweep below, where the final window's
count left at most about 0.7. Gear 1 absorbs that in most starts but not in
all, as the following table shows (scratch runs of the twin with the model
at tt, start-up tables of the schematic with the cold table compressed in
time to settle by 3.2 us).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sweep
     - This logic
     - Logic before, same waits
   * - 40 ratios from 9.0 to 18.0, 3 start phases, DTC gain right for the ratio
     - 120 of 120 locked, none after a new search, 1,889 to 2,269 cycles,
       median 1,985
     - 120 of 120, none, 2,790 to 3,110, median 2,918
   * - Robustness sweep's 8 ratios and 8 more, its 8 start states, DTC
       gain of the N.F = 17.25 fit at every ratio
     - 128 of 128 within 10,000 cycles, 2 after a loss and a new search
       (5,299 and 4,667 cycles)
     - 128 of 128, none, 2,822 to 3,494

In the two starts that searched again the word lay 0.99 and 0.64 codes off,
the second with the DTC gain 24 % off until training, and the loop
shifted to gear 2 while it slipped and stayed below the last gear until the
integrator reached its clamp, about 4,600 cycles later.

6.16 LMS training in the last gear
----------------------------------

Training no longer holds gear 1. It starts on the balanced window of gear 4
that shifts the filter to gear 5, so that the pull-in of the lower gears does
not decide the training signs, and the 256-cycle lock count runs beside it
from the entry into gear 5. The signs of training periods are kept out of
the filter's windows (their sums, changes of sign and means) and out of the
lock detector's 64-cycle part sums, because a training pattern balances every
window whatever the phase. The filter still takes every sign, and so does
the run of equal signs that steps the gears back, because the pattern's
alternate signs break a run and keep a large gain error from dropping the
gears and losing lock. Lock is set when a count window has passed and the
trained flag is set, at the window's end or on the edge after the flag
rises.

In the logic bench's case lock_waits_for_training_near_integer (N.F =
17 + 1/256, DTC gain 5 % high) the twin shows a count window passing 257
cycles after the entry into gear 5 and 257 cycles before training ends, so
lock would have come that early without the trained flag. In the RTL run
lock came 516 cycles after the entry into gear 5, with the trained bit set
in all 257 locked cycles read and the gain at 1,872 against 1,859. The LMS
cases at N.F = 9 + 1/1024 with the gain 40 % low and 40 % high locked after
2,757 and 3,591 cycles with the gain within 1 %.

Note 6.21 moved the start of training to the end of the step trim.

6.17 Re-centring at standby entry
---------------------------------

A standby entered from lock with the held code outside 8 to 55, which 1 % of
drift at wake would push out of 4 to 59, runs a new step, re-centre, before
standby. It moves the band one step towards the code and the code by
128 x gap / (c48 - c16), the band gap of note 6.14 scaled by the DAC slope
of the cold start, in 21 cycles with the ring already off. The move is kept
only if the new code lies within 8 to 55, and bands 0 and 15 are left as
they are. Each count of the gap can be one edge off, about 5 codes of the
move, and the wake's counting pass corrects what is left.

The logic bench's cases hold the code near an end by forcing the band for
the DAC search and releasing the force in lock, and drift the ring 1 %
further towards that end at wake. The results are listed in the following
table (logic bench, RTL in Icarus with the model at tt).

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Case
     - wake_held_code_low
     - wake_held_code_high
   * - Held band and code, N.F
     - 11 and 6, 16.7527
     - 10 and 58, 17.7748
   * - After re-centring
     - band 10, code 29
     - band 11, code 19
   * - Code in lock after wake
     - 34
     - 26 to 27
   * - Relock from standby cleared
     - 1,070 cycles (21.4 us)
     - 1,134 cycles (22.7 us)

Both wakes relocked through one counting pass, without a DAC search and
without a loss, but above the 1,000 cycles of the relock row. Gear 1 took
256 and 160 cycles and the gears together 384 and 448, against about 257 in
an ordinary wake, so the excess lies in the gears and not in the wake's
fixed steps. Over 48 wakes of the twin at tt (8 ratios, 3 start phases, ring
1 % off either way) the relock read 841 to 1,065 cycles, median 905, and 3
of 48 lay above 1,000 cycles.

6.18 Start-up and wake by step
------------------------------

The cycles of each step at N.F = 17.25 are listed in the following table
(scratch runs of the twin with the model at tt). The logic before ran its
reset waits on the start-up tables as they are and gives the model bench's
67.32 and 29.96 us at tt exactly. This logic ran its reset waits on the
stand-in tables of note 6.15 with the wake table's ring step moved to 96
cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - Before
     - After
     - Budget (us)
   * - Bias
     - 128
     - 128
     - 2.6
   * - LDO wait
     - 640
     - 160
     - 3.2
   * - Band search and neighbour
     - 405
     - 309
     - 4.8
   * - DAC search, division and restart
     - 1,166
     - 615
     - 12.4
   * - Gears, training and lock count
     - 1,026
     - 740
     - 13.5
   * - Cold lock, with the cycle from idle
     - 3,366 (67.32 us)
     - 1,953 (39.06 us)
     - 36.5
   * - Wake wait
     - 640
     - 96
     - 1.3
   * - Counting pass, division and restart
     - 311
     - 326
     - 5.8
   * - Gears to gear 5
     - 289
     - 257
     - 3.2
   * - Lock count from gear 5
     - 257
     - 257
     - 5.1
   * - Relock, with the cycle from standby
     - 1,498 (29.96 us)
     - 937 (18.74 us)
     - 15.4

Cold lock sits 2.6 us above the budget: the band search's settles (16
cycles a window, 1.4 us over its row), the 16-cycle restart and 4.5 us of
gears against 3.2. Relock sits 3.3 us above it: the wake wait of 1.92 us
against 1.3, the division and restart (0.7 us) and the gears (5.1 us against
3.2). One band step in the DAC search adds 599 cycles (12.0 us), which puts
cold lock near 51 us, above the 50 us row, against the budget's 48.9 us. The
model bench was not run on this logic, and no corner but tt was run.

6.19 Wake wait and relock
-------------------------

Standby keeps the bias and the DAC's reference running, so the wake waits
only for the LDO's own start. The model bench's wake transient reads VREG
within half a unit 0.32, 0.32 and 0.26 us after en_ldo at tt, ss and ff
(note 3.5.12), and the start-up bench 0.32, 0.32 and 0.27 us. WAKE_WAIT now
resets to 2 (32 cycles, 0.64 us), twice the slowest of them, and the settle
before the wake count is 16 cycles instead of 32. The model bench's
``wake_unloaded_settle_us`` now reads its whole window of 0.64 us, because
its final level is averaged over the last microsecond before the ring
starts, which a 0.64 us wait no longer holds.

The attempts at the relock row are listed in the following table (model
bench at each corner, ring 1 % off at wake either way, the slower of the
two).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt
     - tt (us)
     - ss (us)
     - ff (us)
   * - 4. Note 6.8, 640-cycle waits (CI rehearsal of revision 788b02c)
     - 29.96
     - 32.52
     - 28.68
   * - 5. Sequence of notes 6.13 to 6.17, start-up boost, wake wait 96 and
       settle 32 (note 3.5.12)
     - 19.38
     - 21.30
     - 18.10
   * - 6. As 5 with wake wait 32 and settle 16, the LDO, divider and DTC of
       notes 7.14.1 to 7.14.3, model bench on the working tree of
       23 December 2026 and in the CI rehearsal of revision 7c49e61
     - 18.42
     - 22.90
     - 18.42

Before attempt 6 the twin, run on the model parameters of attempt 5,
gave 17.14, 19.06 and 16.50 us with the shorter wait and settle. On the
circuits of attempt 6 the slow wake at ss took 1,145 cycles against 921 at
the other two corners, and the extra 224 cycles lie in the gears after the
wake, as in the logic bench cases of note 6.17. The counting pass of 256
cycles resolves one divider edge, about 1.3 DAC codes, and gear 1 pulls in
what is left from a phase that the restart sets within one ring period, so
the gear ladder's length varies with the start by up to about 250 cycles.
The twin over 48 wakes at tt (note 6.17) showed the same spread. Relock
stays pending at ss. The cold lock reads 41.62, 41.62 and 38.42 us in the
same runs and meets its 50 us at every corner.

6.20 DTC step never trimmed
--------------------------

The DTC map places a code at tap x DTC_STEP + fine load, and LMS trained
only the gain. A step that differs from the coarse tap in fine loads leaves
a jump of the difference at every tap boundary, which near-integer words
cross slowly. The coarse tap is 35, 28 and 47 fine loads in the DTC fits at
tt, ss and ff (model bench, schematic DTC, ``signoff sim`` of revision
0993b69), so no one value serves every corner. Nothing on the chip set the
register, which reset to 64, and every bench that runs the logic wrote the
DTC fit's step at its own corner. The model bench now builds the twin with
DTC_STEP as the chip holds it, and the spur sweep counts words without lock
(row frac_words_locked). With the reset of 64, ``signoff sim`` of the model
bench at tt on revision 3346ac7 found no lock within 10,000 cycles at
0x0400, 0x0C00, 0xF400 and 0xFC00, and frac_spur had no figure. The twin on
the model parameters of the CI rehearsal of revision 170cae5 (scratch runs)
found none at 0x0400, 0xF400 and 0xFC00 at ss and at 0x0400, 0x0C00 and
0xFC00 at ff.

The logic now trims the step itself (``rtl/step_trim.sv``; registers
document, section 3). A borrowed code is the same linear code one tap down
with the step added to its fine load, where the load stays within 63. It
differs from its own code by the step less the true tap, whatever the gain,
so the trim needs no trained gain. A slot waits for a code that can be
borrowed, and three plain codes follow each borrowed one. Where a borrowed
and a plain code of the same own tap, up to eight cycles apart, got
different signs, the borrowed code's sign votes: early, too large a step.
The trim runs in the first 384 closed cycles of each start, by one load a
vote, then a quarter and a sixteenth. LMS training waits for it, and the
signs of borrowed codes stay out of the gear and lock sums. DTC_STEP resets
to 40, between the corners' 28 and 47, and is the trim's start.

The attempts before it are listed in the following table (twin and model
on the parameters of the CI rehearsal of revision 170cae5, spur sweep of
the 16 default words from a cold start, scratch runs, and the logic bench's
two hand-overs at N.F = 15.6789 and 12.3456 at tt).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - 1. The sign correlated with the fine load's half of the tap, from
       the reset of 64
     - Near-integer words trimmed slowly or not at all (0x0400 reached 50
       against 35 at tt in 10,000 cycles, no lock), and other words ended
       5 to 25 loads off, because few codes and an untrained gain leave
       the two halves unequal.
   * - 2. Borrowed codes against plain ones one or two cycles apart, from
       40, by one load and then a quarter
     - Every word locked at every corner. Most words ended within a load of
       the fit, 0x4001 three loads off at ss, and the 3- and 5-periodic words
       at the start. At N.F = 12.3456 neighbouring codes lie in different
       taps, so the step stayed at 40 and the logic bench read one locked
       cycle at 50.9 ps; at 15.6789 the slots tipped the gear-1 pull-in
       past the detector's window and lock was lost.
   * - 3. A pseudo-random choice of borrowed codes, the sign correlated with
       the choice; then the same from gear 2 on
     - Biased by the static error of each residue at 2-valued words
       (0x7FC0 ended 6 to 7 loads off); from gear 2 on, 0x0C00 never left
       gear 1 at tt and ss with the step at 40.
   * - 4. Partners up to eight cycles apart with a pseudo-random choice;
       votes only on a sign that differs from both plain neighbours; slots
       only after a change of sign
     - With the random choice gear 1 moved the step by bursts of votes,
       0xFC00 ended 6 loads off at ff and 15.6789 lost lock; the isolated
       flips were too few and the step stayed near 40; with slots only
       after a change of sign 0xFC00 found no lock at ss.
   * - 5. As 2 with partners up to eight cycles apart, three plain codes
       after each borrowed one, and a third stage of a sixteenth (kept)
     - Every word locks at every corner; the step ends -0.57 to +1.62
       loads from the table's mean tap at tt and -1.61 to +0.89 at ff, and
       -0.68 to +2.82 at ss except 0x7FC0 (+8.01); both hand-overs pass.

At 2-valued and 3-valued words the two codes lie in different taps and the
plain partner of a borrowed code is the same residue two or three cycles on,
whose static error the loop holds apart until the gain trains; there the
trim can end off, as at 0x7FC0 at ss, while the word still meets its spur.
From starts of 24 and 52 instead of 40 some words found no lock (0x4000 at
ff from 24, 0xFC00 at tt and 0x0400 at ss from 52), so the trim covers about
12 loads about its start. It does not run in lock, so a drift of the tap
while locked waits for the next start; neither the ratio at the corner
crossings nor its drift with temperature in lock was simulated.

In gear 1 of the logic bench's case at N.F = 15.6789 the phase reaches
3.44 ns against the detector's early window of 3.48 ns (the divider's high
time) on the revision before the trim, and with the trip point 40 ps later
the same revision loses lock there (scratch runs of the twin on the logic
bench's parameters). Any perturbation in gear 1 can tip that case; with the
kept trim it reaches 3.53 ns and recovers.

With the trim the model bench reads (``signoff sim`` of revision 0993b69,
model with the schematic DTC's table): the trimmed step at cold start 35, 29
and 47 against the fits' 35, 28 and 47; no word without lock; frac_spur
-32.52, -33.27 and -29.27 dBc at tt, ss and ff; cold lock 42.24 us at every
corner, 2,112 cycles against 2,017 to 2,049 with the fit's step preset. The
fractional spur at ff stays at word 0x8000, whose 2 MHz tone note 1.10
describes. Relock reads 17.14, 29.30 and 18.42 us. The wake keeps the step,
so relock meets the trim only through the loop's state at standby. Over 24
standby moments 61 cycles apart after the same cold start, relock at ss
read 17.78 to 29.30 us (median 21.30, 16 above 20 us) with the trim and
17.78 to 39.54 us (median 20.98, 16 above 20 us) with the fit's step preset
on revision 3346ac7, and 16.50 to 20.98 and 16.50 to 19.70 us at tt (scratch
runs on the parameters of the CI rehearsal of revision 170cae5). The count
of the wake resolves one divider edge, about 1.3 DAC codes (note 6.19), and
the bench's one standby moment decides where in that spread it reads.
The scratch runs of this note used the model parameters of the CI
rehearsal of revision 170cae5; the model bench in the rehearsal of revision
b393c92 fitted the same values in every field at tt, ss and ff.

6.21 LMS that never started near integer ratios
-----------------------------------------------

DTC_GAIN resets to 2650 and is the start of LMS, and training waited for the
settled window of gear 4 (note 6.16). At a near-integer word the residue
walks the DTC's range slowly, so a start gain off the right one leaves a
slow sawtooth of phase of the gain error times one ring period. The gear
windows then never balanced, LMS never started and lock never came. The
right gain, 16 x 20 ns / (N.F x fine LSB), is about 1,090, 1,590 and 2,450
at 862.5 MHz at ss, tt and ff, and about twice that at N = 9, so no value
written from N.F alone serves every corner. The model bench built its twin
with the DTC fit's gain at its own corner, and the logic bench wrote the
right gain, so neither saw the fault.

The spur sweep, the cold starts and the robustness sweep of the model bench
now start from the reset gain, as the chip does (revision 96b22e2). With
the logic of that revision, scratch runs of the twin and model (seed 1, on
``kazclk/params_tt.json`` at tt and on the model bench's parameters of
revision 1dec08f at ss and ff, 24 December 2026) gave: at tt 0x0400 and
0xFC00 without lock in 10,000 cycles; at ss 0x0400 without lock, 0xFC00
locked after 4,977 cycles and -29.84 dBc at 0x6D3B; at ff 0x0400 and 0xFC00
without lock.

Training now starts on the edge the step trim ends, in whatever gear the
filter is, and the tracking steps after training still wait for the
settled window of gear 4, as after a wake that keeps the gain (revision
bb4c6ef). The same scratch runs then read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - From DTC_GAIN at reset
     - tt
     - ss
     - ff
   * - Words of the spur sweep without lock
     - 0
     - 0
     - 0
   * - Worst spur (dBc)
     - -30.61
     - -29.84
     - -31.19
   * - Slowest lock of the sweep (cycles)
     - 2,785 (0x7FC0)
     - 2,665 (0x7FC0)
     - 2,400 (0x8000)
   * - Cold lock at N.F = 17.25 (us)
     - 42.48
     - 44.50
     - 42.48
   * - Robustness sweep: failures, slowest lock (us)
     - 0, 48.00
     - 0, 55.28
     - 0, 47.06

The CI rehearsal of revision bb4c6ef on a clean clone (24 December 2026,
model bench on the parameters it simulates at each corner) read the same
figures at ss and ff. At tt, whose parameters differ from those of
``kazclk/params_tt.json``, it read the worst spur -35.50 dBc (0x8000), the
slowest lock of the sweep 2,801 cycles (0x7FC0), cold lock 42.48 us,
relock 17.78 us, the robustness sweep's slowest lock 48.00 us and no
failure; relock read 17.78 and 17.14 us at ss and ff, and the model's worst
20-cycle TIE 37.94, 25.98 and 48.24 ps. Over 24 standby moments 61 cycles apart
after one cold start, relock read 17.78 to 20.98 us at ss (one moment above
20 us) and 16.50 to 19.70 us at tt, against 17.78 to 29.30 us at ss before
the mend (scratch runs as above, note 6.20). The logic bench's 27 cases gave no
failed check outside the five listed cases.

At tt every one of six words (0x0400, 0x4000, 0x6D3B, 0x8000, 0xF400 and
0xFC00) locked from start gains of 881, 1,070, 1,258, 1,888, 2,422 and 3,500,
within 2,111 to 2,605 cycles.

What the start from the reset still misses comes from the step trim, which
runs first and from the start gain. A gain far off leaves each residue's
plain codes off the trip point, so few pairs of the trim get different
signs: at 0x7FC0 at tt the trim took 6 votes in its 384 cycles, all in gear
1, and ended at 42 loads against the table's 35.4, where it ends at 36 from
the fit's gain. At ss it ended at 31 to 40 loads over the 16 words against
the fit's 28, and at 0x6D3B at 34, where the spur reads -29.84 dBc, as it
did with the logic before the mend. The slow locks at 0x7FC0 come with the
trim at 42 loads at tt and 32 at ss. The logic bench now leaves DTC_GAIN at its reset except in its
LMS cases, and four of its cases miss from it (listed on
``signoff/pending``): the trim ends at 32 against 35.38 loads in
step_trim_from_reset, two cases see 2 of 256 cycles up to 54.1 ps from the
trip point, and at N.F = 15.6789, with the reset gain 1.52 times the right
one, gear 1 slips cycles for 756 cycles from the bench's start state until
a run of equal signs loses lock, and the second search locks after 3,812
cycles. Note 6.20 gave that case as one that any perturbation in gear 1 can
tip.

Three other designs aimed at the trim's start were run on the same
parameters and not built:

- a first pass of the gain before the trim, from gear 2, that updates only
  where a training sign differs from the plain sign before it, in steps of
  64 LSB to the first reversal and then of 16 LSB to the next: at ss the
  trim ended within three loads of 28 at most words, but 0x4000 kept 40,
  0x8000 got no training period at tt and ss (at tt its slots fell every
  time on the residue whose moved code left the taps), and lock took up to
  2,844 cycles (56.9 us, 0x4000);
- the same pass with every training sign updating, ended by a balanced
  window of 32 updates: at ss lock took 2,243 to 3,059 cycles over six
  words, the trim ended at 26 to 38 loads, and from gear 3 instead of gear 2
  0x0400 and 0xFC00 found no lock;
- pairs of the trim only between codes that could both be borrowed: 0x7FC0
  at tt still ended at 42 loads, and 0x4000 ended at 40 even from the fit's
  gain.

A first pass that trains the gain before the trim sets the gain to the
mean slope of the map at the start step, which differs from the slope
within a tap by the step's own error, so the trim still starts from a gain
off by 13, 43 and -15 % at tt, ss and ff. With the extra pass lock at ss
came up to 620 cycles later over the words run, of the 1,287 cycles that
the cold-lock limit leaves after the close.

6.22 LMS training that ended with the gain far off near integer ratios
----------------------------------------------------------------------

Since note 6.21 training starts on the edge the step trim ends, in whatever
gear the filter is. At ss the reset DTC_GAIN of 2650 was 2.4 times the
right gain (about 1,090 at N = 17), and in gears 2 and 3 the loop's own
pull-in, not the gain, decided many training signs. A coarse window then
balanced with the gain far off: at N.F = 17 + 0xFF00 from start state 1 the
coarse steps took the gain from 2,650 to 2,346 and back up to 2,560, where
a window balanced, and the fine steps of 2 LSB ended training at 2,022
against 1,042, in gear 3. The tracking steps after it move only 1/8 LSB
from gear 4's settled window on, so the sawtooth of the remaining error
kept the filter out of the last gear and lock never came. From start state
0 at 17 + 0xFE00 the step trim, run from the gain of 2,650, ended at 34.5
loads against the DTC's 28, and training ended at 1,318, the mean slope of
that map (28/34.5 of a load a code) rather than the right gain.

The spur sweep starts each word once, from the reset state, and its words
nearest an integer (0x0400, 0xFC00) lie four times farther from one than
0x0100 and 0xFF00; the robustness sweep runs eight start states at ratios
with no near-integer word; and the logic bench runs at tt alone. The model
bench now cold-starts N.F = 17 + 0x0100, 17 + 0xFE00, 17 + 0xFF00 and
13 + 0xFF00 from the robustness sweep's eight start states (row
``near_integer_lock``, revision a6b0237). Before the mend it read 0, 13 and
0 of 32 starts without lock at tt, ss and ff, the slowest lock 63.72, 91.96
and 43.32 us, and the largest gain error at the end of training 5.3, 126.5
and 17.4 % (scratch runs of the twin and model on ``kazclk/params_tt.json``
at tt and on the model bench's parameters of revision e78718a at ss and ff).

Two changes mend it (this revision's logic and twin):

- Below the last gear a training sign counts only where it differs from the
  plain sign before it. A training period moves the DTC code and the
  divider edge by one ring period each, so the two samples differ by the
  gain error's offset alone, plus what the loop moves in one cycle. Where
  the loop's own error is the larger, both samples take its sign and the
  gain stays; where the signs differ, the direction is the gain error's. In
  the last gear, where the loop sits about the trip point, every training
  sign counts as before (``rtl/lms.sv``, input ``last_gear``).
- DTC_GAIN resets to 1900 instead of 2650: 1.75, 1.2 and 0.78 times the
  right gain at N.F = 17.25 at ss, tt and ff. The step trim runs first,
  from the reset gain, and ends the farther off the more the gain is off:
  at 17 + 0xFE00 at ss from start states 0 and 4 it ended at 34.5 and 34.75
  loads from 2,650, at 32.4 and 33.8 from 2,300, and at 28.4 from 1,900; from
  1,043 to 1,490 it ended within 1.5 loads of 28.

With the first change alone, at 2650, four near-integer starts still found
no lock at ss (17 + 0xFE00 from start states 0, 2, 4 and 6; from 0 and 4
the trim had ended at 34.5 and 34.75 loads), the worst spur still read
-29.84 dBc at ss, and 0x7FC0 from start states 1, 2, 5 and 7 locked after
2,567 to 2,812 cycles. With both, resets of 1,600, 1,700 and 1,900 were
run: 1,600 and 1,700 read -29.04 and -29.10 dBc at ff (0x8000), and 1,900
kept every row. With the first change applied only below gear 4, resets of
1,600 to 1,800, 2,000 and 2,400 left the worst spur above -30 dBc at ss or
ff, 2,200 left a near-integer start at ss without lock, and at 1,900 0x7FC0
from start state 5 at ss locked after 2,530 cycles. A start's figures
depend on the reset in a way that no rule predicts, so 1,900 was chosen
from these runs.

Scratch runs of the twin and model on the model bench's parameters of
revision e78718a at every corner (``signoff sim`` of bench ``model`` at tt,
ss and ff, 25 December 2026), this revision's logic:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - From DTC_GAIN and DTC_STEP at their resets
     - tt
     - ss
     - ff
   * - Near-integer starts without lock, of 32 (before)
     - 0 (0)
     - 0 (13)
     - 0 (0)
   * - Slowest near-integer lock (us)
     - 43.40
     - 51.60
     - 44.82
   * - Largest gain error at the end of training, near-integer starts
     - 2.2 %
     - 7.3 %
     - -2.7 %
   * - Cold lock at N.F = 17.25 (us, before)
     - 42.84 (42.48)
     - 43.28 (44.50)
     - 42.28 (42.48)
   * - Relock (us)
     - 17.78
     - 18.42
     - 16.50
   * - Worst spur (dBc, before)
     - -31.94 (-35.50)
     - -32.12 (-29.84)
     - -30.22 (-31.19)
   * - Robustness sweep: failures, slowest lock (cycles)
     - 0, 2,212
     - 0, 2,271
     - 0, 2,389
   * - Model's worst 20-cycle TIE (ps, before)
     - 37.96 (37.94)
     - 31.18 (25.98)
     - 47.97 (48.24)

The CI rehearsal of revision 6322dde on a clean clone (25 December 2026)
read every figure of this table at every corner as the scratch runs did,
and random jitter at 12.40, 11.71 and 14.13 ps (12.56, 11.59 and 14.32
before); it ended SIGNOFF OPEN with no failed item off the pending list.

At ss the cold starts that the logic of revision 1dec08f locked within
50 us now lock within 50 us again: 0x7FC0 from start states 1, 2, 5 and 7
after 2,429, 2,493, 2,493 and 2,237 cycles (2,673 to 2,751 before), and
0x4001 from start state 2 after 2,112 (2,560 before); 0xFF00 locks from all
eight start states. At N.F = 9 + 0x0100, 9 + 0xFF00, 10 + 0xFF00,
11 + 0x0100, 9 + 0x0400 and 9 + 0xFC00 (48 starts a corner) no start
found no lock at any corner (2 at ss before), but at ff, where the reset is
0.4 times the right gain at N = 9, 18 starts locked later than 50 us, the
slowest after 3,248 cycles (64.96 us), against 10 and 2,810 before.

What this does not mend: where the step trim ends off the coarse tap,
training ends at the mean slope of the map, not at the right gain. At
N.F = 17.25 the four residues give the trim almost no net vote from the
reset gain, and it ends at 40, 41 and 39 loads against the DTC's 35.4, 28 and 47
at tt, ss and ff, so training ends at 1,784, 1,647 and 2,024 against the
right 1,590, 1,087 and 2,446 (12, 51 and -17 %). Lock and the rows hold
there, but the gain is not the DTC's. Over the robustness sweep's ratios
with a fraction and the near-integer words (80 starts a corner) the largest
error at the end of training is 15.7, 55.2 and -27.8 % at tt, ss and ff,
all at words where the trim ended off (pending ``gain_after_training``).

Three other designs aimed at training from a gain far off were run on the
same parameters and not built:

- a first pass of the gain before the step trim, up to 256 cycles with the
  sign rule above, then the trim and a new coarse stage: at ss the gain
  rose from 2,650 to 2,970 at 17 + 0x4001 in gear 1, where the loop's
  swing between two cycles passes the trip point, and one to four starts
  per corner found no lock;
- training periods that alternate later and earlier, so that the loop's
  own offset cancels over each pair: from a gain far off only one side
  fits inside the taps at most residues, and at ss 40 starts found no lock;
- step-trim pairs only between codes within four fine loads of each other,
  to keep the gain error out of the pair: at 17.25 no two such codes share
  a tap, the trim got no vote and stayed at 40 loads.

The logic bench (RTL around the model at tt, reset 1,900, 1.2 times the
right gain there) no longer misses step_trim_from_reset,
wake_held_code_low and band_boundary_above, and now misses four cases:
cold_start_17_25, supply_step_locked and standby_wake see 1 to 3 of 256
locked cycles up to 53.2 ps from the trip point, all at N.F = 17.25 where
the trim stays at 40 loads, and step_trim_from_below ends at 32 loads
against 35.38, where the twin and model from the bench's gain and step end
at 36 (listed on ``signoff/pending``).

6.23 Starts near the half and at N = 9 that locked late or never
----------------------------------------------------------------

The cold_lock row runs N.F = 17.25 from the reset state alone, and the
robustness and near-integer sweeps count only starts without lock, at no
near-half word and no fraction at N = 9. The model bench now cold-starts
N.F = 9 + 0x7E00, 9 + 0x7F00, 9 + 0x8080, 17 + 0x8080, 17 + 0x8100 and
9 + 0x0100 from the robustness sweep's eight start states and counts the
starts without lock and those that lock later than 50 us (row
``near_half_lock``), and the spur sweep has 17 + 0x7F00 and 17 + 0x8100
(revision 9e7c92a). With the logic of note 6.22 (scratch runs of the twin
and model on the model bench's parameters of revision 37f92e0 at tt and ff
and e78718a at ss) the row read 9, 13 and 32 of 48 starts at tt, ss and
ff, 0, 6 and 8 of them without lock, the slowest lock after 70.00, 140.86
and 95.32 us, and the worst spur at ss -27.82 dBc (0x7F00).

Three causes were traced in those runs:

- Near the half the step trim got few votes. At 9 + 0x8080 at ss from the
  reset state the loop slewed in gear 1 for about 100 cycles after the
  close with every sign alike, and then held the two residues on either
  side of the trip point, each further from it than a borrowed code's
  shift, so borrowed and plain codes of one residue got the same sign. The
  trim took 3 votes in its 128 cycles of whole loads and 27 in all, and
  ended at 37.5 loads against the table's 28.0; training then ended at the
  mean slope of that map, 32 % above the right gain, and no lock came.
- At N = 9 the reset DTC_GAIN of 1900 is 0.66 and 0.43 times the right gain
  at tt and ff. At 9 + 0x7E00 at ff the coarse steps of 16 LSB crawled,
  with every sign late for hundreds of cycles in gear 3, and no lock came.
- At N.F = 17.25 the four residues repeat every four cycles, and so did the
  step slots (three plain codes after each borrowed one), so a borrowed
  residue never came back plain; its partner was another residue, and the
  trim got no net vote (pending gain_after_training of note 6.22).

Three changes mend it (revision 967f64c, logic and twin):

- While the step trim runs, the LMS gain follows it. The right gain is
  16 x 20 ns / (N.F x fine LSB) and the trimmed step is the coarse tap in
  fine LSB, so for a coarse tap of 400 ps the gain is 800 x step / N.F. A
  second instance of the sequential divider (``rtl/ratio.sv``) divides
  102,400 by N.F in sixteenths again every 20 cycles, and the gain is the
  quotient times the step over 8. With the step at the coarse tap of the
  model bench's DTC fits (28.0, 35.4 and 47.1 loads, 478, 413 and 357 ps)
  it is 1.19, 1.03 and 0.89 times the right gain at ss, tt and ff, at any
  N.F. Training starts from it on the edge the trim ends.
- After each borrowed code the step slot waits three and four plain codes
  in turn, so a residue that repeats every four cycles comes back plain
  within the trim's reach of eight cycles.
- A training slot whose period did not fit the eight taps stays for the
  next cycle. At N near 9 two ring periods pass the taps at every corner,
  and where the slots fell only on one half of a two-valued word, training
  lost whole stretches.

The trim's stages, the sign-sign LMS and its sign rule, and DTC_GAIN's reset
of 1900, now used only where no trim runs, are unchanged.

The attempts are listed in the following table (scratch runs of the twin
and model on ``kazclk/params_tt.json`` at tt and on the model bench's
parameters of revisions e78718a at ss and 37f92e0 at ff; 160 starts a
corner: N = 9 and 17 with 0x7E00, 0x7F00, 0x7F80, 0x8080, 0x8100 and
0x8200, 17 + 0x0100, 0xFE00, 0xFF00, 13 + 0xFF00 and 9 + 0x0100, 0xFF00,
0x0400 and 0xFC00, each from the eight start states; figures are starts
without lock and later than 50 us, tt, ss and ff; 0 / 17, 7 / 12 and
10 / 57 with the logic of note 6.22).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt
     - Result
   * - 1. The trim's cycles counted only where the sign changed
     - 23 / 70 and 36 / 70 at tt and ss: the trim ran far longer.
   * - 2. Trim and training together, slots in turn training, plain,
       borrowed, plain
     - 0 / 9 and 47 / 27 at tt and ss: at two-valued words every plain
       partner of a borrowed code was the other residue.
   * - 3. The trim's stages counted in votes (16 of a whole load, 16 of a
       quarter) instead of cycles
     - 0 / 15, 1 / 7 and 8 / 61.
   * - 4. As 3, with the gain loaded as 1900 x 17 / N
     - 0 / 3 and 45 / 38 at tt and ss: at N = 9 at ss the gain was 1.75
       times the right one and no training period fitted the taps.
   * - 5. As 3, with the gain set to 740 or 850 x step / N.F where the trim
       ends
     - 0 / 1, 1 / 2 and 0 / 27 with 740; 0 / 0, 1 / 3 and 0 / 7 with 850.
   * - 6. As 5 (850), with the training slot kept
     - 0 / 1, 1 / 2 and 0 / 4; cold lock at 17.25 at ss 48.58 us, where
       the trim ended at 42 loads and training at 1.55 times the right
       gain.
   * - 7. As 6, with the gaps of three and four plain codes
     - 17.25 trimmed to 29 loads at ss and the gain to 1,132 against
       1,087, but relock at ss read 30.58 us, 14 of 48 standby moments
       above 20 us.
   * - 8. Stages in votes, the gain following the trim (800), the gaps and
       the kept slot
     - Every start of the model bench's robustness, near-integer and
       near-half rows within 50 us at every corner, but relock at ss
       20.34 us and the worst spur at ff -29.47 dBc; at 9 + 0x7F80 from
       start state 4 at ss the trim ran to 51 loads.
   * - 9. As 8 with the trim's stages in cycles as before (kept)
     - See below.

Votes only from gear 2 on left 3 starts at ss without lock, and a trim that
ended after 48 votes ended at 32 to 34 loads at 13 + 0xFF00 at ss.

With the mend, ``signoff sim`` of bench ``model`` on a clean clone of
revision 967f64c at tt, ss and ff (26 December 2026, model with the
schematic DTC's table and its twin of the logic) read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - From DTC_GAIN and DTC_STEP at their resets (before)
     - tt
     - ss
     - ff
   * - near_half_lock: starts without lock or later than 50 us, of 48
     - 0 (9)
     - 0 (13)
     - 1 (32)
   * - Slowest near-half lock (us)
     - 43.82
     - 45.64
     - 54.46
   * - Step and gain at the end of the cold start at 17.25
     - 35, 1,578
     - 31, 1,221
     - 45, 2,346
   * - Right gain at 17.25, coarse tap in fine loads
     - 1,590, 35.4
     - 1,087, 28.0
     - 2,446, 47.1
   * - Cold lock at 17.25 (us)
     - 42.24 (42.84)
     - 42.96 (43.28)
     - 42.24 (42.28)
   * - Relock (us)
     - 17.78 (17.78)
     - 20.34 (18.42)
     - 18.42 (16.50)
   * - Worst spur, 18 words (dBc)
     - -32.60 (-31.94)
     - -29.44 (-27.82)
     - -29.72 (-30.22)
   * - Model's worst 20-cycle TIE (ps)
     - 47.69 (37.96)
     - 26.83 (31.18)
     - 58.64 (47.97)
   * - Robustness sweep: failures, slowest lock (us)
     - 0, 43.18
     - 0, 45.50
     - 0, 44.80
   * - Near-integer starts without lock, slowest lock (us)
     - 0, 43.32
     - 0, 43.44
     - 0, 42.24

The CI rehearsal of revision dbe97a9 on a clean clone (26 December 2026)
read every figure of this table at every corner as these runs did, and
ended SIGNOFF OPEN with no failed item off the pending list. The logic
synthesises to 7,679 cells (7,025 before, the second divider, its product
and the slot logic), and the power bench there reads 11.54 mW at tt, the
logic 2.43 mW of it (11.29 and 2.18 mW in the CI rehearsal of revision
6322dde).

The start at ff past 50 us is 9 + 0x0100 from start state 7, where the
trim ends at 46.81 loads and training within 0.2 % of the right gain, but
training takes longer. Over 208 starts a corner (the 160 above and the
robustness sweep's six ratios with a fraction) no start finds no lock at
any corner, and one at ss and one at ff lock later than 50 us: 9 + 0x7F80
from start state 4 at ss after 160.30 us, where the trim ended at 47.75
loads, and the start at ff above. The
largest gain error at the end of training over those starts is 7.4, 29.1
and -15.5 % at tt, ss and ff, all where the trim ended off the tap (15.7,
55.2 and -27.8 % over 80 starts before).

Three rows that held before read worse with the mend: relock at ss, the
spur at ff and the model's TIE at tt and ff. Each reads the same with the
logic of note 6.22 when DTC_GAIN and DTC_STEP are written to the DTC fit's
values, so that the gain and step are right from the start (scratch runs on
the same parameters):

- the model's worst 20-cycle TIE reads 47.56, 35.93 and 58.54 ps at tt, ss
  and ff, against 37.96, 31.18 and 47.97 from the resets (the CI rehearsal
  of revision b393c92 had read 47.59, 35.56 and 58.54 from the fit's gain);
- relock at ss over 24 standby moments 61 cycles apart reads above 20 us at
  21 of 48 wakes (median 19.70 us) from 1,100 and 28, against 2 of 48
  (18.42 us) from the resets, where the cold start at 17.25 had ended at
  41 loads and 1,647; with the mend 10 of 48 (19.06 us), and at tt and ff
  1 and 0 of 48;
- the spur at 0x8000 at ff reads -29.53 dBc from 2,446 and 47.

At 17.25 the logic of note 6.22 ended 5, 13 and 8 loads and 12, 51 and
-17 % off, and the period-four error of that map acted on the detector as a
dither: the loop's own limit cycle and the DAC's dither then showed less in
the TIE, the gear windows after a wake balanced sooner, and tones from the
loop moved. Weighed by the specification, a clock generator that finds no
lock, or locks after 50 us, at ratios from 9.0 to 18.0 counts for more
than a relock 0.34 us over 20 us at one standby moment at ss and a spur
0.28 dB over -30 dBc at one word at ff, so the mend stays and the three
rows are listed on ``signoff/pending`` with these figures. Over noise seeds
1 to 4 the worst spur reads -29.44 to -33.05 dBc at ss and -27.63 to
-29.72 at ff with the mend, against -20.96 to -27.82 and -30.22 to -31.33
before (scratch runs, 18 words).

The logic bench (RTL around the model at tt, revision 967f64c,
``signoff sim``) no longer misses cold_start_17_25, supply_step_locked,
standby_wake and step_trim_from_below: the worst locked cycle lies 19.6,
18.2 and 22.1 ps from the trip point, and the trim ends at 35 and 36 loads
from the reset and from below against 35.38. It misses out_of_reach_high,
as before, and modulus_sequence, with 523 of 3,058 modulus changes within
3 ns of a divider edge.

7. Corner benches and the model's rows
======================================

Every block bench now runs in the sign-off at tt, ss and ff, and the model
bench takes its parameters from block simulations at its own corner, the
DTC's whole delay table and the noise benches among them. The figures of this
section come from ``signoff sim`` of single benches, one corner a run, on the
working tree that the commit adding this section holds, unless a line names
another run. A scratch run is a script outside the project on the same code,
which the project does not keep.

7.1 Tuning range
----------------

The tuning bench first runs its supply-pushing deck unchanged, then sweeps
every band at DAC codes 4 and 59 in four runs (each code, bands 15 to 8 and 7
to 0). The band word steps down one band a hold, because a bank element
switched on settles much faster than one switched off. Each band is timed in
two windows 8 ns apart and the bench fails if they differ by more than
1,000 ppm. The figures below are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Slowest band at code 4 (MHz)
     - 262.54
     - 271.45
     - 265.47
   * - Fastest band at code 59 (MHz)
     - 1501.01
     - 1566.64
     - 1504.59
   * - Smallest overlap, bands 2 and 3 (%)
     - 36.28
     - 23.60
     - 47.29
   * - Supply pushing (ppm/mV)
     - 23.06
     - 7.29
     - 26.16
   * - CPU (s)
     - 534.1
     - 533.9
     - 561.4

With KLU and a shunt of 1e12 ohm the operating point at code 4, band 7, tt
failed, and ngspice's pseudo-transient start left VREG 6 mV below vref. The
sweep decks use a shunt of 1e11 ohm, which lowers VREG by about 0.19 mV
(about 500 ppm of frequency), and a sweep run that still falls back fails the
bench. The first band of each run is read through the tail of the ring start
and can read up to 0.09 % slow.

7.2 DTC bench and the INL with mismatch
---------------------------------------

The DTC bench is a command bench (``kazclk/dtcbench.py``) in place of the
deck of 3.3.1. One transient of 530 reference cycles drives the reference
buffer from a 50 ohm source with 1 ns edges, times all 8 taps at all 64 fine
codes, then swaps taps 0 and 7 every cycle for 16 cycles and counts the
output edges, then runs 2 cycles with the DTC disabled. The INL maps every
16-bit residue with the logic's arithmetic and the presets taken from the
table, fits the delay against the logic's linear code with a free gain and
offset, and gives the peak deviation.

The first full table gave 23.59 ps of INL at tt. Three changes, each commented
beside its device in ``circuits/dtc.sp``, brought it to 6.95 ps.

* A fixed 8 um by 16 um MIM load on the fine node. The low fine codes gave
  the output inverter a fast ramp, whose delay grows faster with the load than
  on the slow ramps of the high codes, so the fine curve bowed by 28 ps at tt
  and 40 ps at ss. With the fixed load the bow is 6 and 8 ps, and the fine LSB
  falls from 11.2 to 10.1 ps at tt.
* A dummy stage after tap 7, whose buffer now gates the code register's pulse.
  Tap 7 had no next stage to drive, so its step was 20 to 30 ps short.
* A 10 um by 10 um MIM on the starving bias vbn. The first coarse steps were
  up to 12 ps short at ss.

.. list-table::
   :header-rows: 1

   * - Run
     - Span (ns)
     - Fine cover
     - INL (ps)
     - Time points
     - CPU (s)
   * - tt
     - 3.5231
     - 1.5273
     - 6.95
     - 139,008
     - 361
   * - ss
     - 4.2730
     - 1.9325
     - 6.02
     - 160,990
     - 389
   * - ff
     - 2.9137
     - 1.1511
     - 5.53
     - 130,961
     - 536
   * - tt, ten mismatch samples (CI of revision 1c0d207)
     - 3.4135 to 3.6624
     - 1.4294 to 1.5730
     - 9.07 to 19.00
     - about 138,000
     - 321 to 341

No tap step lost or doubled an edge, and no edge left the disabled DTC, at
any corner. The row dtc_inl holds at every corner but misses with mismatch.
The failing samples come from coarse-step mismatch (steps of 379 to 425 ps in
seed 1), which leaves offsets of up to about 19 ps between taps. A starving
device four times larger doubled its current without shrinking the relative
spread (a scratch run at tt), so that device alone does not set it, and the source was not traced
further. Seven of the ten samples in CI lie above 12 ps (19.00, 13.44, 12.14,
15.78, 11.16, 10.60, 13.97, 16.34, 9.07 and 14.17 ps for samples 1 to 10).

A step limit of 20 ps in each delay window is needed: in scratch runs at tt
the solver's own error control alone put delays up to 200 ps off, and 25 ps
raised the spread to 1.1 ps rms. The bench therefore costs 6 to 9 CPU minutes a run instead of the
3 minutes aimed at, and the row's ten samples add about an hour of CPU to CI.

A mismatch sample feeds row dtc_inl alone, whose INL after the mapping reads
only the codes that the logic maps one 450 MHz period to (taps 1 to 6 with
fine codes below 47 at tt, 203 to 224 codes) and the preset codes. The
sample runs (``SIGNOFF_SEED`` set) therefore time 299 codes in the table's
order instead of 530 cycles: fine codes 0 to 47 and 63 of taps 1 to 6,
codes 0, 1 and 63 of tap 0, and codes 0 and 1 of tap 7. Each code that the
INL reads is followed by the same code as in the whole table, because the
code written during the edge's flight moves the delay (note 7.11). A mapped
code outside that set fails the sample. In scratch runs of 22 December 2026
on the circuits of revision 5a8b6f8, this sequence without codes (0, 1) and
(7, 1) took 213 and 224 CPU s for sample 1 and the nominal tt corner against
387 and 371 s for the whole table, and read an inl_ps of 18.978 and 6.940 ps
against 19.000 and 6.951 ps. Single entries moved by up to 1.7 ps, the
bench's own spread. The sample path as built read 18.961 ps for sample 1 in
190 CPU s. In the CI rehearsal of revision 788b02c the ten samples read
18.96, 13.37, 12.14, 15.63, 10.90, 10.59, 13.96, 16.42, 9.03 and 14.13 ps,
each within 0.27 ps of its reading from the whole table in the rehearsal of
revision 5a8b6f8, and seven of them still lie above 12 ps.

7.3 Circuit fault on the DTC
----------------------------

The planted fault ``tests/faults/dtc_bit5_units.patch`` leaves 16 of the 32
MIM units out of the fine bank's bit-5 group, the slip of copying the bit-4
group. Fine code 63 then switches 47 units, the fine span no longer covers
the largest coarse step at ff, and the bench prints the fine cover without an
INL because no code mapping exists. The row dtc_fine_cover of the DTC bench
catches it at ff. The model bench, run once by ``signoff sim`` at tt on a copy with the patch
applied (outside CI), refuses the DTC table it simulates, whose row 0 falls
by 160.42 ps from fine code 31 to 32, so every model row fails there as not
measured. The fault was first aimed at row dtc_fine_cover, so the
sign-off's fault run repeated the whole DTC bench. It is now aimed at row
dtc_carry_dnl of the short bench of note 7.11, which the fault run repeats
alone.

A swap of fine bits 2 and 3 was tried first. It raised the INL to 49.94 ps at
tt with span and fine cover unchanged, but dtc_inl already fails on the
mismatch samples without it, so the sign-off cannot credit a fault aimed at
that row. It is not kept.

7.4 Random jitter
-----------------

The model bench estimates random jitter at 900 MHz (N.F = 18.0) from three
noise benches at its corner, all on the schematic:

* the ring, from the lasting phase shift of 48 charge kicks of 10 fC (16 on
  each ring node) in one transient against an unkicked run, and ``.noise``
  without KLU at 24 points of a cycle with the ring nodes held, combined by
  the impulse sensitivity function (white noise by its rms, flicker by its
  mean);
* VREG by source (LDO, DAC, filter resistors, bias), by ``.noise`` of the
  core with the ring replaced by a kit resistor that draws the ring's mean
  current;
* the edge time at the detector of the reference buffer, DTC, detector and
  divider output, each stage's ``.noise`` held at its crossing divided by the
  slew there, folded at 50 MHz.

ngspice's devices are silent in transient, so every figure is an estimate.
The loop is linearised in gear 3 with K_bb = sqrt(2/pi) / sigma_e, and
sigma_e, the detector's rms error, is solved together with K_bb from the
random part and the deterministic rms error of the model's own run at
N.F = 18.0.

At ff the kit's model gives NaN channel noise for a fully-on fine-bank switch
at vds = 0, and ngspice's total leaves it out. The edge-noise bench fills such
a device, and only such a device, with 4kT gds referred to the output through
an AC transfer, and counts it. At ff it is the bit-5 switch, 1.7e-6 of the
DTC's variance. Any other NaN fails the bench.

With its clock held at half the supply, the detector's DC point at ff put
the latch on one side (sense nodes 0.95 V apart) instead of the balanced
point, and the bench's balance check failed. Both sense nodes now get the
same nodeset (0.8 of the supply), and the solver finds the balanced point
(0.07 mV apart). The detector's figure at tt moved from 47.25 to 47.24 fs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band at 900 MHz
     - 11
     - 10
     - 11
   * - K_vreg (MHz/V)
     - 2274.69
     - 1614.06
     - 3075.50
   * - Free-running ring at 1 MHz (dBc/Hz)
     - -102.71
     - -103.18
     - -102.75
   * - Deterministic detector error (ps rms)
     - 8.956
     - 6.953
     - 10.041
   * - sigma_e (ps rms)
     - 16.05
     - 14.10
     - 17.88
   * - K_bb (1/s)
     - 4.97e10
     - 5.66e10
     - 4.46e10
   * - Bandwidth (MHz), phase margin (degrees)
     - 0.773, 64.7
     - 0.776, 60.4
     - 0.796, 67.3
   * - Ring (ps)
     - 3.86
     - 3.75
     - 3.67
   * - LDO (ps)
     - 6.54
     - 5.65
     - 7.55
   * - DAC (ps)
     - 9.57
     - 8.66
     - 10.49
   * - Filter resistors (ps)
     - 3.50
     - 3.19
     - 3.71
   * - Bias (ps)
     - 2.59
     - 1.61
     - 4.17
   * - Reference buffer, DTC, detector, divider (ps)
     - 0.26, 1.61, 0.01, 0.09
     - 0.37, 2.35, 0.03, 0.14
     - 0.20, 1.31, 0.01, 0.06
   * - Random jitter, 10 kHz to 25 MHz (ps rms)
     - 13.07
     - 11.81
     - 14.61

At tt the DAC (9.57 ps) and the LDO (6.54 ps) lead, against the plan's 5 ps
for all of VREG. The plan's VREG noise target of 25 nV/rtHz cannot meet that
share at 2.27 GHz/V, since a flat 25 nV/rtHz alone gives about 18.5 ps in a
scratch run of the same estimate at tt.

7.5 Fractional spur and low-bit jitter
--------------------------------------

The spur sweep runs the model and the twin of the logic from power-up at
each of 16 fraction words with N = 17 (850 to 900 MHz), so the band search,
the DAC search and LMS training run at that word, then takes 1,024 cycles of
ring edges after 128 cycles in lock and finds the largest spur away from the
carrier and the reference harmonics (flat-top window, 8 bins guard). The
words include 0x0400 and 0xFFxx near the ends, 0x8000 near one half and
values that set the fine word's low bits. The DTC is the schematic's whole
table at the corner, until the layout exists.

In scratch runs on the parameter file of the logic bench, with the linear DTC
law, the worst tones sit at 1.5 to 2.5 MHz and come from the bang-bang limit
cycle, which shows at word 0x0000 as well. A synthetic 10 ps bow added a true
fractional spur at 781 kHz for word 0x0400, and the figure repeats to about
1 dB between a 1,024- and a 4,096-cycle record.

The low-bit sweep locks at N.F = 17.25, then offsets the ring one fine LSB a
step so that the lock point walks through 64 fine words, and takes the worst
peak-to-peak TIE of 8 windows of 20 cycles at each. A second, scratch sweep with 240
settling cycles instead of 120 gave values that hardly correlate with the
first (0.15), so the 64 values are samples of a window-to-window spread and
not a function of the low bits. The spread, 25 to 40 ps at tt, agrees with the
plan's 20 to 40 ps. At ff the worst window reaches 51.35 ps, above the 40 ps
that the run on transistors alone is held to at N.F = 17.25 (34.11 ps there),
so the deterministic jitter at ff has less margin than that run shows.

.. list-table::
   :header-rows: 1

   * - Figure (model, schematic DTC table)
     - tt
     - ss
     - ff
   * - DTC INL of the table (ps)
     - 6.95
     - 6.02
     - 5.53
   * - Worst spur (dBc) and its word
     - -30.52 at 0x4000
     - -30.28 at 0x0400
     - -32.65 at 0x2000
   * - Low-bit TIE, least to most (ps pp)
     - 24.99 to 39.72
     - 14.15 to 31.20
     - 29.40 to 51.35

With the logic of note 6.9 and the DAC levels of note 7.9 the worst spur
read -30.40, -29.95 and -31.31 dBc at tt, ss and ff (bench ``model`` on the
working tree of 07:17 UTC, 22 December 2026), so row frac_spur is missed at
ss and pending. With the LMS tracking step of note 6.11 the worst spur read
-32.50, -34.32 and -30.79 dBc at tt, ss and ff (bench model on the working
tree of 22 December 2026 at 23:00 UTC, and the same in the CI rehearsals
of revisions 5a8b6f8 and 788b02c), at words 0x7C00, 0xFC00 and 0xF400, so
the row is met again at every corner. The spread over the model's noise
seeds is given in note 6.11. The long sweep of note 7.10 replaced the
low-bit sweep above.

7.6 Model agreement
-------------------

The settling run now drives the model cycle by cycle with its own detector
decisions, from the same preset word, DTC codes and phase step, with the
settling run's own fits of the ring, the DTC at the loop's codes and the
detector's trip. The twin takes the run's decisions and repeats the RTL's
fine words exactly (0 mismatches at every corner), so the difference lies in
the analog model. The model's free settling from the same step is printed
beside it. In the CI of revision 1c0d207 the row was met at tt and missed at
ss and ff, and with the five gears of note 4.14 it is missed at every
corner.

.. list-table::
   :header-rows: 1

   * - Attempt (settling run, bench loop)
     - tt
     - ss
     - ff
   * - 1. Model with the AC pole pair of the DAC filter (%)
     - 23.72
     - not run
     - not run
   * - 2. DAC delay measured by a code-step deck and added as a Pade pair (%)
     - 21.46
     - 105.82
     - 26.97
   * - 3. The DTC of 7.2 in the settling run (%)
     - 21.46
     - 155.36
     - 27.37
   * - Locked cycles of the settling run in attempt 3
     - 71
     - 34
     - 0
   * - Attempt 3 in the CI of revision 1c0d207, agreement (%) and locked cycles
     - 14.54, 60
     - 155.36, 34
     - 27.37, 0
   * - Five gears, scratch runs of note 4.14, agreement (%) and locked cycles
     - 22.39, 93
     - 104.91, 83
     - 30.08, 190

The tt run of attempt 3 is that of attempt 2, which ran on the DTC circuit
while the changes of note 7.2 were being made, not on the final one. The CI run at tt held 60
locked cycles against 71 and met the row. Its settling therefore differs from
the earlier run, and which change made the difference was not traced.
The driven model runs open loop in phase, so a static frequency error of 1e-5
(about 5 uV of VREG at tt) drifts 0.2 ps a cycle, and rounding the printed
fits alone moves the figure by about 10 points. At tt a common offset of
-11 ps comes from aligning the first cycle, and the spread about it is 15.5 %
(``agreement_centred_pct``). At ss the difference grows about 4 ps a cycle in
gear 3, because the run's mean VREG lies 108 to 144 uV below the DAC's
operating-point levels. Scratch replays of the run's own DAC pins put the DAC under
switching 140 to 190 uV low at ss but 7 to 11 uV low at tt, and the offset
depends on the code pattern, so a constant correction would not fix it. A
dynamic DAC level under switching is not modelled yet.

7.7 No lock flag at N.F = 18.0
------------------------------

The model bench's run at N.F = 18.0 for the detector's error trained the DTC
gain and tracked in gear 3 at tt, but the lock rule of note 6.2 never
asserted lock within 10,000 cycles, while N.F = 18.0 + 1/65536 locked at
cycle 4,646. At ss and ff the same run locked at cycles 3,974 and 3,206.
With a zero residue the damped modulator's wander gave a run of 16 equal
signs in every 256-cycle window. The bench took gear 3 with the gain trained
as the state for the noise estimate and printed the lock cycle (-1), and the
lock rule was listed under lock_rule_wander. The lock rule of note 6.9
replaced it, and the row left the pending list. The logic bench cases
cold_start_9_0 and cold_start_18_0 and the twin's test
``test_cold_start_locks_at_the_integer_ends`` now require lock at both
integer ends, and the robustness sweep of note 6.9 includes N.F = 9.0 and
18.0 at every corner.

7.8 CPU of the benches
----------------------

The run on transistors alone with the DTC of 7.2 held every row at every
corner: count and sign errors 0, TIE 21.36, 15.91 and 34.11 ps, reference
spur -61.01, -56.23 and -59.29 dBc, for 1,526, 1,549 and 1,600 CPU s at tt,
ss and ff with the other corners beside it. The model bench took 826, 827 and
1,021 CPU s at tt, ss and ff (702, 702 and 910 s of it in ngspice, 252,326,
274,344 and 244,673 time points, and 113,491, 115,214 and 103,822 model
cycles).

In the CI of revision 1c0d207 (``.ci/run`` on a fresh clone with an empty
HOME, 2,870 s, every bench side by side on 8 cores) the run on transistors
alone gave the same figures for 1,458.5, 1,533.4 and 1,503.6 CPU s, the model
bench took 784.2, 796.8 and 991.7 CPU s, the settling run 445.3, 421.9 and
657.0 CPU s, and a DTC bench run 321 to 499 CPU s, at tt, ss and ff.

7.9 DAC code levels in the model and bench run time
---------------------------------------------------

The model first took VREG as a straight line through the DAC's levels at codes
4 and 59. The loop moves the DAC code across binary carries whenever the lock
word lies near a code boundary, so the model bench now simulates at its corner
a level deck of the bias, DAC, filter and LDO loaded by the fitted ring
current, which holds each of the 64 codes without and then with the dither
unit. The model takes the simulated level at each code (``dac_level_v``) and
the step of the dither unit at that code (``dac_dither_v``). In units of the
mean step over codes 4 to 59, the 31-to-32 carry is 0.9115 LSB and the dither
unit 1.0188 LSB at ss. The levels enter every model run, the fractional spur
of note 7.5, the low-bit sweep of note 7.10 and the robustness sweep of note
6.9 among them.

The benches do not keep half their time-outs, and the sign-off's CPU
demand is above 300 CPU minutes. On a loaded machine, in runs of 22 December
2026, the run on transistors alone took 3,677 CPU s at tt (2,682 s of it in
its closed run of 91,013 time points), the settling run 1,711 to 2,291 CPU s
a corner for its 300 cycles, the model bench 1,847 to 2,490 CPU s, a DTC
bench run 986 CPU s and the divider bench 853 CPU s. The time-outs were
raised in revision eb94b5b to 90 minutes for the run on transistors alone,
80 for the model bench, 75 for the settling run and the tuning bench, 50 for
the DTC bench and 45 for the divider bench. Two cuts were tried for speed
and not taken, because each moved the figures: breakpoints in the DTC's
delay windows, and a looser tuning sweep. CI prints the sign-off's CPU time
and the wall time of each bench's longest run as a share of its time-out.
This was pending as bench_budgets until the rehearsals below.

On an idle core the same benches cost far less: the settling run 626 CPU s
at tt for 300 cycles and 767 CPU s at ss for 360, the model bench 831 CPU s
at tt (333 s of it in the DTC table deck and 90 s in the model), and a DTC
bench run 299 CPU s for 136,495 time points (scratch runs of 22 December
2026). The DTC deck then ran 16 times in a sign-off (three corners, ten
mismatch samples and once in each model bench), so it was examined once
more; since revision 73fe63b it runs 13 times (see the rehearsal of that
revision below). Of its time points, 70 % lie inside the 20 ps windows from each rising
edge until the output has risen. A looser truncation control outside the
windows (trtol 10 to 100, or reltol 2e-3, set before each resume of a deck
with a ``.tran`` line, where ngspice takes it) saved at most 8 % of the
points and missed the register pulse on the falling edge, so the DTC kept
its previous code (code (5, 0) read the delay of (5, 56)). None was taken.
Moving only the start of every window by 1 ps moved table entries by up to
1.9 ps while the rows' figures held (inl_ps 6.689 against 6.690), which is
the bench's own numerical spread.

The step limit inside the windows was tried at 10 and 30 ps against the
20 ps of the bench, at tt (scratch runs of 22 December 2026, schematic).
With 10 ps the run took 484 CPU s for 231,900 time points and read an
inl_ps of 7.371, a fine DNL of 0.166 LSB and a span of 3.5216 ns, against
6.95, 0.15 to 0.2 and 3.523 with 20 ps. With 30 ps it took 274.5 CPU s but
read an inl_ps of 9.466 and a fine DNL of 1.177 LSB. The 20 ps limit is
therefore kept: it lies within 0.42 ps of the 10 ps run on the INL, and
30 ps does not.

In the CI rehearsal of revision 9f7dbbe on this machine (``.ci/run`` on a
fresh clone with an empty HOME, 8 cores) the sign-off took 293.8 CPU
minutes over 40 tool runs and 2,529 s of wall time in all. The longest run
of each bench took 1,788 s of 5,400 for the run on transistors alone (ff),
1,035 of 4,500 for the settling run, 943 of 4,800 for the model bench, 557
of 4,500 for the tuning bench, 505 of 3,000 for the DTC bench, 406 of 2,700
for the divider bench, 97 of 1,200 for the logic bench and 36 of 600 for the
short DTC bench, so no run passed a third of its time-out. The bench CPU
was 1,683, 1,582 and 1,768 s for the run on transistors alone, 815, 842 and
1,022 s for the model bench and 517, 487 and 550 s for the tuning bench at
tt, ss and ff. The CI of revision eb94b5b took 7,147 s on its host, about
2.5 times this machine's time for a similar load, so a host that slow would
take about 110 minutes of CI's 120.

Two more rehearsals on fresh clones followed. Revision edc76c3, which
changed only documents and pending reasons, took 2,658 s and 296.2 CPU
minutes. Revision a103b62, with the continuous offset law of the low-bit
sweep (note 7.10), took 2,872 s and 317.8 CPU minutes, while one model
process of another study ran beside it on the same cores. Its longest run
was again the run on transistors alone at ff, 2,104 s of 5,400, and no run
passed 39 % of its time-out. The sign-off's CPU demand therefore sits at
about 300 CPU minutes on this machine, with no margin
for a slower host.

The rehearsal of revision 5a8b6f8, with the logic of notes 6.11 and 6.12,
took 2,720 s and 311.2 CPU minutes with nothing else running, and its
benches printed the same figures as before apart from the model's rows.
The run on transistors alone took 1,188 to 1,282 CPU s in its closed runs
against 1,005 to 1,082 s in the rehearsal of revision 9f7dbbe for the same
work, so the machine's own speed moves the total by several per cent. The
mismatch samples of the DTC bench now time only the codes that their row
reads (note 7.2). The rehearsal of revision 788b02c took 2,493 s and 284.8
CPU minutes, with the ten samples at 191 to 224 CPU s each against 350 to
387 s in the rehearsal of revision 5a8b6f8, and its longest run, the run on transistors alone at ff, took 1,892 s
of 5,400 (35 %).

The rehearsal of revision 170cae5 (the div_clk pin and the 12-cycle still
reading, notes 1.10 and 5.8) took 3,110 s and 369.5 CPU minutes, its longest
run the run on transistors alone at ff, 2,568 s of 5,400 (48 %). That of
revision b393c92, with the step trim of note 6.20 in the co-simulated logic,
took 3,588 s and 431.0 CPU minutes with nothing else running; the run on
transistors alone took 2,762 to 2,976 s of 5,400 (51 to 55 %), the settling
run at ff 1,853 s and the power bench 1,185 s. Those benches drive the
manual path, on which the trim does nothing, and the share of their growth
that the larger logic takes in Icarus was not measured.

The rehearsal of revision 313eb76 took 3,470 s and 419.4 CPU minutes, and
that of revision 678d769 (the TIE window of note 5.9, which changes only the
reading of the run on transistors alone) 4,210 s and 499.2 CPU minutes,
both with nothing else running. In the second the run on transistors alone
took 3,030, 3,131 and 3,345 s of 5,400 at ss, tt and ff (56 to 62 %), the
settling run at ff 2,092 s and the power bench 1,308 s of 2,400. The same
simulations took 19 % more CPU time there, and the host's load and clock
during the two runs were not measured. The rehearsal of revision dab2996,
which changed only documents after revision 678d769, printed the same row
values and took 3,740 s and 449.4 CPU minutes; its run on transistors alone
took 2,833 to 3,118 s of 5,400 (52 to 58 %) and the power bench 1,240 s of
2,400 (52 %).

The rehearsal of revision bb4c6ef (note 6.21, which changes the logic's
sequencer path only) failed on time: the run on transistors alone at tt and
ff had not finished after its 90 minutes, the one at ss took 5,164 CPU s,
and the sign-off took 837 CPU minutes and CI 8,126 s. Its model benches
took 2,566 to 3,275 CPU s for the same time points that two ``signoff sim``
runs of the model bench at ss and ff took 1,909 and 2,420 CPU s for earlier
the same day, and the settling run 2,700 to 4,137 CPU s. The host ran 1.7
to 3 times slower than in the earlier rehearsals; its clock and load were
not measured. A few scratch runs of the twin, one core each, ran beside the
first ten minutes of that rehearsal.

The model bench simulated the DTC's whole table at its corner, and the DTC
bench then simulated the same table again at the same corner, 1,195 to
1,592 CPU s a corner in the rehearsal of revision bb4c6ef. Since revision
73fe63b the model bench runs the DTC bench's own deck (its 512 table codes,
the tap stepping and the disabled cycles, 530 cycles in all) and marks the
run finished, and the DTC bench at the same corner of the same sign-off
measures that run's waveform instead of simulating it again, where the deck
is the same text but for its include lines, the headers are the same and
each of the DTC bench's subcircuits is the same text in the model bench's
cells. In a sign-off the model benches start first, and the DTC benches
found the run at every corner in the rehearsal below. A DTC bench that starts
before the run has finished simulates the deck itself as before.

The rehearsal of revision 73fe63b (``.ci/run`` on a fresh clone with an empty
HOME, 25 December 2026, 8 cores, nothing else running) ended SIGNOFF OPEN
with no failed item off the pending list, in 5,935 s and 681.1 CPU minutes.
The DTC benches at tt, ss and ff printed table_run for the model bench's run
and read the same figures and time points (139,855, 161,423 and 131,962) as
their own simulations in the rehearsal of revision bb4c6ef (schematic); the
model benches read the same rows as there (model with the schematic DTC's
table), and their table INL moved by up to 0.022 ps (6.376 to 6.353 ps at
ff) with the 18 added cycles. The run on
transistors alone took 4,107 to 4,492 CPU s and its longest run 4,520 s of
5,400 (84 %, ff), the power bench 1,653 s of 2,400 (69 %) and the settling
run at ff 2,917 s of 4,500 (65 %). The same decks took less CPU than on
24 December (the settling run at tt 2,028 against 2,948 s, the model bench
at tt 1,650 against 2,566 s) but still more than in the rehearsal of
revision dab2996, so the saving of the shared table and the host's speed
cannot be told apart in the totals; the DTC benches at the three corners
simulated nothing themselves.

The rehearsal of revision b345bc2, in which the DTC bench compares the cells
through ``ports.subckt_body``, followed two hours later on the same machine
with nothing else running. It ended SIGNOFF OPEN with no failed item off the
pending list in 6,200 s and 723.8 CPU minutes; the DTC benches again measured
the model bench's runs at all three corners, and every row read as in the
rehearsal of revision 73fe63b. The run on transistors alone took 4,476 to
4,896 s of 5,400 (83 to 91 %), the power bench 1,967 s of 2,400 (82 %) and
the settling run at ff 3,446 s of 4,500 (77 %), so the benches do not keep
well inside their time-outs on this machine (pending bench_time_margin).

7.10 Long low-bit sweep
-----------------------

The sweep of note 7.5 took 8 windows of 20 cycles at each word, and its 64
values were samples of a window-to-window spread. The model bench now locks
at N.F = 17.25, offsets the ring so that the lock point walks 2 fine LSB at
a time through 64 low-bit values about its lock word and the fine words
2044 to 2051 next to the DAC's major carry, and holds each word for 1,024
locked cycles. Every 20-cycle window of each record is measured, and the
worst gives row model_tie (at most 32 ps). A word at which lock is lost
prints no TIE, and the sweep goes on after the logic locks again.

At tt the worst window reads 44.60 ps (bench ``model`` on the working tree of
07:17 UTC, 22 December 2026). At ss and ff this first version of the sweep
lost lock where the lock point crosses the DAC's 31-to-32 carry, so the row
printed no figure there. Scratch sweeps on the parameters of those runs gave
about 34 ps at ss and 58 ps at ff, with two losses each. Row model_tie stays
pending, and at ff the model's worst window lies above the 40 ps of row
det_jitter as well (pending as low_bit_jitter).

The CI rehearsal of revision 9f7dbbe gave the same picture. At tt the worst
window read 44.60 ps at word 2994 (low bits 50). At ss the sweep about word
2049.11 lost lock at low bits 33 and 0, and the other words reached up to
34.44 ps. At ff the sweep lost lock at carry words 2044 and 2048, and the
other words reached up to 58.27 ps. The run on transistors alone read 26.54,
19.26 and 25.04 ps in its own windows, so the model's worst windows lie well
above what the transistor runs happen to show.

The four losses came from the sweep, not from the loop. The sweep turned
each target word into a ring offset through ``vreg_static``, which takes the
fraction of a unit as the dither unit's duty at the code below, so its law
jumped at word 2048 by the 31-to-32 step less the dither unit (the step is
0.8945 of the dither unit at ss and 1.0998 at ff, 6.75 and 6.38 fine LSB).
One walk step across that word moved the ring 290 to 360 ppm more than it
asked for, gear 5 moves its integrator 1/16 LSB a cycle, and the run of 64
equal signs after the gear drop ended the lock each time. Held words next
to the carry, each locked afresh, kept lock over 9,344 cycles with at most
17 equal signs in a run. The sweep now offsets the ring by the line between
neighbouring codes' levels (``spur.offset_level``), which is continuous at
every code edge, while the loop still sees the levels as simulated. Rerun
on the parameters of the CI rehearsal of revision 9f7dbbe, the sweep lost
no word at any corner, and its worst windows read 44.59, 34.19 and 58.92 ps
at tt, ss and ff. Row model_tie is therefore printed at every corner and
stays pending. Near the carry the lock word may sit up to about 3.6 LSB from
the target, so the low-bit labels there are approximate.

7.11 Short DTC bench at the bit-5 carry
---------------------------------------

The planted DTC fault (``tests/faults/dtc_bit5_units.patch``, note 7.3)
reran the 530-cycle DTC bench at three corners after every other run and
took 1,053 s of CI's wall time. A bench ``dtccarry`` now times fine codes 0,
31, 32 and 63 at every tap in 32 cycles of the same fixture, and prints
``fine_ratio`` and the DNL at the bit-5 carry (``carry_dnl_lsb``, in units
of the tap's mean fine LSB). It took 24 CPU s at tt in a scratch run of 22
December 2026 on the schematic. The project's row dtc_carry_dnl holds the
worst tap's DNL at that carry to at most 1.0 LSB, and the planted fault is
now aimed at it (note 7.3).

The short bench also showed a delay that depends on the code write. The
figures below are from scratch runs of 22 December 2026 on the schematic.
In the short bench every delay of tap t came out about 23 + 20 t ps later
than in the 530-cycle table bench. Tap 0 at code (0, 0) in the very first
cycle read 1,288.7 ps against 1,265.9 ps, with identical stimulus up to the
code write. A run of the table bench's own first 72 codes with a short stop
time reproduced the table to 0.1 ps, so the short stop time is not the
cause. The only difference in the first cycle is the next code, written
1 ns after the rising reference edge while the DTC's edge is still in its
chain, and 5 code bits change in the short bench against one in the table
bench. This points to a delay that depends on the code written during the
edge's flight, through kickback into the code latches, whose low level no
keeper holds. The table bench, whose code changes by one fine LSB a cycle,
hardly sees it, but in the loop the code jumps by a quarter of the range a
cycle at N.F = 17.25. The cause inside the code latches and its fix are
listed as dtc_code_write_kickback.

The same 32 codes with the code written 6 ns after the rising edge, when
every edge has left the chain and before the falling edge loads the latches,
read 1,265.8, 1,655.4, 2,045.0, 2,436.7, 2,832.9, 3,225.3, 3,618.2 and
4,013.8 ps at fine 0 of taps 0 to 7, within 1.1 ps of the table bench, and
a fine cover of 1.6044 against the table bench's 1.6047. The write during
the edge's flight is therefore the cause. The mechanism inside the latches
was not traced.

7.12 Low-bit TIE and the dither
-------------------------------

Row model_tie holds the model's worst 20-cycle TIE over the long low-bit
sweep (note 7.10) to 32 ps, and it has been missed at every corner. The
dither that the RC filter passes sets most of it. The command
``make dither-tie`` locks the model at N.F = 17.25, opens the loop, and
dithers a constant fine word with a modulator of the logic's own kind at
each of the 64 low-bit values (``spur.dither_tie``). Each 20-cycle window is
taken against its own line, so the word's frequency offset is removed and
only the filtered dither is left. On the parameters of the CI rehearsals of
revisions 9f7dbbe and 788b02c alike, the open ring's worst window read 24.51, 19.01 and
37.52 ps at tt, ss and ff, with medians over the low bits of 20.30, 14.36
and 29.73 ps (model, schematic DAC levels and filter). Without the +-24
alternation near the unit's edges the worst read 55.7, 44.6 and 76.0 ps
(scratch runs of 22 December 2026). The filter's poles lie at 6.15, 4.68
and 8.14 MHz, so at ff, where they are fastest, the dither alone takes the
median window to 30 ps, and the limit cycle of the last gear adds to it. The
dither's shaped error lies at 5 to 25 MHz, above the loop's bandwidth of
about 2 MHz, so no loop gain takes it out. It is set by the technique (one
DAC unit dithered by a second-order modulator) and by the filter's poles.

The attempts aimed at the row are listed in the following table. Each is the
worst window of the whole low-bit sweep at tt, ss and ff, on the parameters
of the CI rehearsal of revision 9f7dbbe, with the logic of notes 6.11 and
6.12 as the base (scratch runs of 22 December 2026, model).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Attempt
     - Worst window (ps) at tt, ss and ff
   * - Base: alternation of +-24 near the unit's edges, last gear's Ki 4/64
     - 43.96, 39.04, 58.99
   * - 1. Alternation of +-24 on every cycle
     - 48.53, 37.79, 59.43
   * - 2. Alternation of +-32 on every cycle
     - 88.49, 64.30, 99.31
   * - 3. Last gear's Ki 2/64
     - 43.28, 35.21, 57.93

The 26 candidates of modulator and gains of note 6.9 reached 42.36 ps at
best at tt. No attempt brings ff below 57 ps, where the dither alone
reaches 37.52 ps. Row model_tie therefore stays pending with the sweep's
figures, and the base is kept, because attempt 3 gains at most 4 ps at ss
while the last gear's Ki of 4/64 follows the supply and the dither's wander
(note 6.9).

7.13 Power at 900 MHz
---------------------

The bench ``power`` runs the whole transistor deck with the logic in
d_cosim at N.F = 18.0 (900 MHz), post-divider 1 and 200 fF on clk_out. It
reaches lock the way the run on transistors alone does (section 5.1). It
runs the settling run's fits at the corner and takes the DTC presets for
the 900 MHz ring period from the fit's DTC delays (gain 1766 and offset 109
at tt). Still runs then read the lock word, and a settle run carries VREG to
it. The closed window holds six reference cycles at the open runs' 20 ps
(56 steps a ring cycle), so the frequency read in the still runs holds there
and no meter run is needed. Power is averaged over the five whole cycles
from the second rising ref_clk edge of the window to the last.

The closed window uses a copy of the analog top that the bench writes from
circuits/kazclk.sp. In that copy the vdd pins of every block and kit cell
pass through their own 0 V source, and so does the ring's VREG pin. The
ring's VREG power at vdd is moved from the LDO's share to the ring's, so
the LDO's share is its amplifier, bias branches and minimum load. An element
on vdd outside a block, or a subckt with no share, stops the bench. The sum
of the 46 block powers must match the power drawn from the package supply
within 0.1 %. By Kirchhoff's current law the two are equal to rounding, so
the check catches a supply connection that bypasses the sources. The logic's
power comes from OpenSTA on the netlist synthesised to sky130_fd_sc_hd, and
the bench fails when that figure cannot be had.

The following table gives the shares from the schematic, at tt, from two
``signoff sim`` runs of the bench on the working tree of 23 December 2026.
The analog figures were the same in both runs. The logic figure and the
total are from the second run (2.0481 mW and 10.4150 mW in the first, on an
earlier state of the logic).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Share
     - Power (mW)
     - Budget (mW)
   * - ring through the LDO
     - 4.439
     - 14
   * - LDO amplifier and minimum load
     - 0.739
     - 1, with bias and DAC
   * - bias
     - 0.104
     -
   * - DAC and filter
     - 1.230
     -
   * - level shifter and divider
     - 0.817
     - 3
   * - output buffer
     - 0.872
     - 2.5
   * - reference buffer
     - 0.007
     - 1.5, with DTC and detector
   * - DTC
     - 0.149
     -
   * - detector
     - 0.006
     -
   * - kit buffers
     - 0.004
     - –
   * - analog blocks
     - 8.367
     -
   * - logic
     - 2.052
     - 2
   * - total
     - 10.419
     - 24, limit 28

The window's ring ran 98 ppm below 900 MHz, its detector errors stayed
within 7.6 ps of the trip point, and the cycle totals of the analog blocks
lay between 8.360 and 8.376 mW. The whole bench took 726 CPU s for 30,133
time points, 695 s of it in ngspice (fits 193 s, closed window 86 s), and
11.5 minutes of wall time. In the first run it took 788 CPU s.

The ring draws 2.47 mA from VREG at 900 MHz, well inside its 14 mW budget.
The LDO amplifier, bias and DAC together take 2.07 mW against their 1 mW
budget line. Most of that is the DAC's 0.68 mA, which flows steadily rather
than in switching spikes. The DAC's level amplifier drives about 0.6 mA into
the resistor string through its output stage (xmcs), by design. The logic
is 0.05 mW above its 2 mW line. The total leaves 17.6 mW against the limit
of 28 mW, so neither line was changed.

The first still code came from the line through the fit's local DAC levels
near 862.5 MHz, carried out to the 900 MHz level. It came out at code 28
(901.57 MHz), one code above the lock word's code 27 (lock word 1755.53),
so a second still run was needed (144 to 155 CPU s). The bench keeps that
run, because the DAC's levels were fitted only near 862.5 MHz.

These shares were taken before the LDO's minimum load was raised (note
7.14.3), which adds about 0.66 mW to the LDO's share at tt. In the CI
rehearsal of revision 7c49e61, with that LDO and the DTC of note 7.14.2, the
bench read 11.14 mW in total, 9.11 mW of analog blocks and 2.03 mW of
logic, and its run took 892 s of wall time against its 40-minute time-out.
In the CI rehearsal of revision 170cae5, with the div_clk buffer (kit
buffers 0.006 mW) and the still reading of note 5.8, it read 11.14 mW,
9.11 mW of analog blocks (schematic, whole deck) and 2.03 mW of logic
(OpenSTA on the synthesised netlist), in 1,044 s of wall time.

7.13.1 Logic power
~~~~~~~~~~~~~~~~~~

The logic's share of the power row is taken from its synthesised netlist. Yosys maps rtl/ to sky130_fd_sc_hd with the tt Liberty, and places a clkbuf_16 on clk_ref and a buf_2 on every other input. The netlist runs at gate level in the logic bench's harness with the kit's zero-delay cell models (case cold_start_18_0, N.F = 18.0), and its value-change dump is cut to the 256 reference cycles after lock. OpenSTA takes the activity of every cell pin from that dump and reports the power with the Liberty's Small wire-load model and 5 fF on each output.

The run of 23 December 2026 on the RTL of revision 7bf90fb gave the figures below for a netlist of 6,215 cells (662 flip-flops), in 22 s of CPU time. Its cycle record was identical to that of the RTL run of the same case in all 3,700 cycles.

The figures are given in the following table (logic in lock at N.F = 18.0, tt, synthesised netlist without layout).

.. table::

   ==========  ==========
   Part        Power
   ==========  ==========
   Internal    1.583 mW
   Switching   0.431 mW
   Leakage     20.4 nW
   Total       2.015 mW
   ==========  ==========

Glitches, a clock tree and routed wires are not in the figure. One buffer drives all 662 clock pins, and its net carries 0.215 mW of the switching power. The routed netlist of the flow will replace this estimate.


7.14 Block benches at the corner crossings
------------------------------------------

The three corners of the specification keep slow devices with the low
supply, heat and slow passives together, and fast devices with the high
supply, cold and fast passives. The configuration ``benches/crossings.toml`` runs
the block benches at four corners that break those pairs. It is of the same
kind and kit as the sign-off configuration, lists the same cells, benches and
decks, includes no locked limits and is not run by CI. Its corners are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high
   * - fast_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - passives_slow_devices_fast
     - ff
     - 1.89
     - -40
     - high
   * - passives_fast_devices_slow
     - ss
     - 1.71
     - 125
     - low

Its rows are the project's own. Each holds one figure of a block bench to the
design target of that block in the architecture's block table, and the rows
it feeds. The LDO's loop gain is held to at least 41 dB, the supply rejection
that the tuning path needs at ff, and its phase margin with the ring's mean
current to at least 45 degrees. The start-up and DAC benches got rows after
the start-up boost (note 7.14.4). The bias bench, the tuning bench and the
closed-loop benches have no row, so a run leaves them out. They can be run
at a crossing with ``signoff sim benches/crossings.toml BENCH --corner
NAME``, and ``make crossings`` runs the whole configuration.

The figures below come from the first run of ``signoff run
benches/crossings.toml -j 3``, on a copy of revision 7bf90fb with this
configuration added, on the schematic. Notes 7.14.1 to 7.14.3 mend the
misses it found. It took 29 minutes on three cores and 5,159 CPU s. The run ended
SIGNOFF FAIL, with 20 of its 29 rows met. Every bench ran at every crossing.
The LDO bench at slow_cold printed its figures but was voided by a failed
measure, so signoff holds no value for its rows there. Its printed figures are
marked (v) in the table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 15 15

   * - Figure
     - Target
     - slow_cold
     - fast_hot_low
     - passives_slow_devices_fast
     - passives_fast_devices_slow
   * - Ring, band 0 at 1.15 V (MHz)
     - at most 450
     - 104.8
     - 342.7
     - 191.3
     - 249.5
   * - Ring, band 15 at 1.35 V (MHz)
     - at least 900
     - 1286.3
     - 2082.4
     - 1876.1
     - 1584.2
   * - Ring, smallest band overlap (%)
     - at least 10
     - 89.9
     - 72.9
     - 83.9
     - 76.8
   * - Ring, band and VREG for 900 MHz (V)
     -
     - 15, 1.242
     - 8, 1.229
     - 11, 1.244
     - 11, 1.236
   * - Ring gain at 862.5 MHz (%/mV)
     -
     - 0.411
     - 0.166
     - 0.305
     - 0.193
   * - Divider, wrong periods of 15/16
     - 0
     - 0
     - **1**
     - 0
     - 0
   * - Divider, wrong periods of the other six cases
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Divider, output delay at 17 (ps)
     -
     - 403.0
     - 286.1
     - 249.4
     - 389.0
   * - DTC span (ns)
     - at least 2.45
     - 7.321
     - **2.276**
     - 5.205
     - 3.197
   * - DTC fine cover
     - at least 1.0
     - **0.119**
     - 1.844
     - **0.919**
     - 1.678
   * - DTC coarse step, largest (ps)
     -
     - 1791.7
     - 259.8
     - 664.8
     - 372.9
   * - DTC fine LSB (ps)
     -
     - 16.46
     - 7.62
     - 9.78
     - 9.95
   * - Short DTC bench, fine cover
     - at least 1.0
     - **failed**
     - 1.841
     - **0.931**
     - 1.676
   * - Short DTC bench, bit-5 carry DNL (LSB)
     - at most 1.0
     - **failed**
     - 0.315
     - 0.559
     - 0.209
   * - Detector trip point (ps)
     -
     - 41.63
     - 36.88
     - 26.56
     - 49.05
   * - Detector, wrong signs at 1 ps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Detector decision at 1 ps (ns)
     - at most 4
     - 0.415
     - 0.251
     - 0.189
     - 0.375
   * - Reference buffer rise and fall (ps)
     - at most 100
     - 38.8, 30.1
     - 31.9, 30.5
     - 26.3, 23.0
     - 39.7, 37.8
   * - Reference buffer duty cycle (%)
     - 45 to 55
     - 50.32
     - 49.77
     - 50.27
     - 49.77
   * - Output buffer, divide by 1, 2, 4 and 8 (MHz)
     - 900, 450, 225, 112.5
     - as target
     - as target
     - as target
     - as target
   * - Output buffer rise and fall at divide by 1 (ps)
     -
     - 132.6, 92.6
     - 101.2, 91.3
     - 88.9, 67.2
     - 121.4, 117.1
   * - LDO loop gain at 10 kHz, 0.26, 2.6 and 10 mA (dB)
     - at least 41
     - 63.6, 63.2, 61.2 (v)
     - **33.3**, 53.2, 65.9
     - 61.6, 61.3, 60.6
     - 61.4, 64.9, 65.9
   * - LDO phase margin at 2.6 mA (degrees)
     - at least 45
     - 77.3 (v)
     - 64.0
     - 83.5
     - 61.6
   * - LDO phase margin at 0.26 mA (degrees)
     -
     - 44.8 (v)
     - 44.1
     - 46.5
     - 30.2
   * - LDO crossover at 2.6 mA (MHz)
     - at least 8
     - 20.8 (v)
     - 18.2
     - 18.5
     - 21.1
   * - LDO dropout at 10 mA (mV)
     - below 250
     - 78.3 (v)
     - 57.1
     - 63.7
     - 96.3

At slow_cold the table's taps 3 to 7 step by 884 to 891 ps, and its largest
step, span and fine LSB come from codes that the register did not take (note
7.14.2).

The reference buffer, the detector and the output buffer meet every target
at every crossing. The ring bench meets its targets at every crossing only at
its own fixed VREG levels of 1.15 and 1.35 V. The ring reaches 900 MHz at
slow_cold only in its fastest band, at 1.242 V on VREG, and its gain there is
0.411 %/mV, twice that at ss. The DAC window ends at 1.215 V there (note
7.14.4), so the ring does not reach 900 MHz at slow_cold. At fast_hot_low
band 0 reads 484.39 MHz at 1.35 V (ring bench at that crossing, ``signoff
sim`` on a clone of revision 313eb76, 24 December 2026, schematic), and the
DAC window starts at 1.355 V there, so the ring does not come down to
450 MHz. The divider's operating point at passives_slow_devices_fast
converged by ngspice's transient fallback in 6 of its 8 cases, and every
period there was counted right.

The CPU time of each run, from the processes that signoff started, is given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - slow_cold (s)
     - fast_hot_low (s)
     - passives_slow_devices_fast (s)
     - passives_fast_devices_slow (s)
   * - divider
     - 419
     - 451
     - 519
     - 494
   * - dtc
     - 642
     - 343
     - 771
     - 434
   * - ring
     - 103
     - 84
     - 124
     - 105
   * - bbpd
     - 47
     - 48
     - 49
     - 50
   * - dtccarry
     - 41
     - 21
     - 47
     - 23
   * - ldo
     - 37
     - 37
     - 49
     - 38
   * - outbuf
     - 25
     - 20
     - 24
     - 20
   * - refbuf
     - 18
     - 17
     - 17
     - 16

7.14.1 Divider state held through the reset hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot_low the 15/16 case from the inverted start state counted 13 ring
cycles instead of 15 in its first period after the restart. The reset hold
stops the first cell's clock low, but the first cell's output then stays
high, so the second cell's clock is stopped high. In a TSPC flop with its
clock high the stage-1 and stage-2 nodes float. A rerun of the case with
every node written out (schematic, scratch run) showed leakage charging the
stage-1 node of the second cell's swallow flop from -0.08 to 0.58 V. The
stage-2 pull-down then opened, and the stage-2 node fell from 1.47 to
0.03 V within the 28 ns hold of the bench. The logic can hold the divider in
reset for far longer, so a restart at ff and 125 C could start from a lost
state.

The second, third and fourth cells are now a held 2/3 cell, and the first
cell keeps the plain one, because its clock is stopped low. In each of the
three flops of a held cell a minimum inverter senses the stage-2 node, and
weak long-channel feedback (0.42/1 um) latches the node in both states. A
third weak device holds the stage-1 node low while stage 2 is high. The
pull-downs run through the clocked foot of stage 2, so they are off during
precharge. Every feedback gate follows the stage-2 node itself. Feedback
taken from the stage-3 output still shows the previous state just after the
rising edge, and it discharged the stage-2 node before stage 3 could switch.
The cell core (``div23_core``) brings its stage-1 and stage-2 nodes and the
clocked feet out as ports. The plain cell (``div23``) wraps the core alone,
and the held cell (``div23_held``) sits in the divider.

A scratch fixture held one 2/3 cell's clock high for 200 cycles of 2 ns after
each of six edges, with each of the four input pairs, and compared the next
eight states with a run whose clock never stopped (schematic, scratch runs
of 23 December 2026). The number of holds that lost the state is given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Cell
     - fast_hot_low
     - ss
   * - Plain cell
     - 15 of 24
     - 2 of 24
   * - Keeper on stage 2 alone, driven from stage 3
     - 2 of 24
     - not run
   * - Held cell
     - 0 of 24
     - 0 of 24

The held cell also kept its state in all 24 holds of 1000 cycles (2 us) at
fast_hot_low. Feedback on both nodes driven from the stage-3 output kept
every state too, but with it the cell no longer divided at slow_cold and
1 GHz, so it was dropped.

In the same fixture at slow_cold the held cell divided by 3 up to 1.25 GHz,
against 2.0 GHz for the plain cell, and at 1 GHz its modulus output came
268 ps after the clock edge against 228 ps. The held cells are clocked at
half the ring frequency at most. In the 15/16 case of the divider bench at
slow_cold and a 1 GHz ring clock, the second cell's modulus output reached
the first cell at least 363 ps before its next clock edge, against 409 ps
before the change. The first cell's delay from ck0 to q0 was 330.7 ps
against 330.4 ps.

The following figures come from ``signoff sim`` of the divider bench at every
corner on the schematic, before and after the change (scratch runs of 23
December 2026 on one host). Every other wrong-period figure of the bench was
0 at every corner before and after.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Wrong periods of 15/16, before and after
     - Output delay at 17 (ps), before and after
     - CPU (s), before
     - CPU (s), after
   * - tt
     - 0, 0
     - 305.4, 305.4
     - 428
     - 502
   * - ss
     - 0, 0
     - 389.0, 389.0
     - 445
     - 463
   * - ff
     - 0, 0
     - 249.4, 249.4
     - 507
     - 502
   * - slow_cold
     - 0, 0
     - 403.0, 403.1
     - 491
     - 438
   * - fast_hot_low
     - **1**, 0
     - 286.1, 286.1
     - 450
     - 495
   * - passives_slow_devices_fast
     - 0, 0
     - 249.4, 249.4
     - 506
     - 493
   * - passives_fast_devices_slow
     - 0, 0
     - 389.0, 389.0
     - 504
     - 460

The output is retimed by the ring, so its delay does not show the cells'
speed. The held cells add 45 transistors to the divider. The CPU time moved
by -53 to +74 s a corner and by +22 s over the seven runs, which is within
the spread between runs on this host. Before the change the operating point
of 6 of the 8 cases at ff and at passives_slow_devices_fast, and of one case
at ss and at passives_fast_devices_slow, converged only by ngspice's
transient fallback. After it none did. The loop, locked and tuning benches
were not run with the held cells. The tuning bench loads the ring with a
plain cell, which is unchanged.

7.14.2 DTC range and code register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DTC missed a row at three crossings in the run of note 7.14. Two changes
to the DTC mend the code register at slow_cold and the fine cover at
passives_slow_devices_fast. The span at fast_hot_low is still short. Unless a
line says otherwise, the figures of this note come from ``signoff sim`` of
single benches on the schematic, on a copy of revision 7bf90fb with the DTC of
this note, in scratch runs of 23 December 2026. The bias block in those runs
is that of revision 7bf90fb.

At slow_cold the NMOS sample switch of each code latch lifted a written high
only to 0.85 V, and the bit stayed between 0.44 and 0.85 V until a later write
of the same level completed it. The delay table was therefore not monotonic
and the short bench stopped. A PMOS (``XMSP``, 0.42 um) now sits beside each
NMOS sample switch, so that the switch is a transmission gate. Its gate is the
complement of the register pulse, made once by one inverter (``XPBP`` and
``XPBN``, 2.0 and 1.0 um) for all nine latches. With this change alone the
latch nodes of bits written high reached 1.71 V at slow_cold, and the short
bench's fine cover read 1.2845 there.

The short bench of that change still missed row cross_dtc_carry_dnl at
slow_cold, with -1.12 LSB at tap 7, but the miss was not in the circuit. The
bench holds its 20 ps step limit from each rising edge until the output has
risen, or for at most 9 ns (``WINDOW`` in ``kazclk/dtcbench.py``). At
slow_cold the codes of tap 7 take 8.2 to 9.5 ns, so the output edges of those
above about 8.9 ns are taken with no step limit. The same deck with a 9 ns
window read -1.12 LSB and a fine cover of 1.2845, and with an 11 ns window
0.144 LSB and 1.2953 (scratch runs through the bench's deck builder with the
sign-off's start-up file). With the DTC of this note the short bench meets the
row at slow_cold with -0.240 LSB at tap 7. The table bench still shows the
effect. Its 26 entries above 8.9 ns all lie in tap 7, whose endpoint INL reads
-48.8 ps at fine code 59 while taps 0 to 6 read 11.9 to 14.2 ps, so
fine_inl_ps and fine_dnl_lsb at slow_cold describe the bench's window and not
the DTC. A window of 11 ns would still end before the next rising edge at 20
ns.

Note 7.11 found the delays of tap t in the short bench about 23 + 20t ps later
than in the table bench, and traced it to the code written 1 ns after the
rising edge. Those figures came from runs of the bench's deck without the
sign-off's ngspice start-up file (``ngbehavior=hsa``, note 3.3.1). The same
deck of the DTC of revision 7bf90fb at tt gave the following delays at fine
code 0 of taps 0 to 7, in ps.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Delay at fine code 0 of taps 0 to 7 (ps)
   * - Without the start-up file, code written at 1 ns
     - 1265.9, 1655.3, 2044.9, 2436.6, 2832.8, 3225.3, 3618.2, 4013.8
   * - Without the start-up file, code written at 6 ns
     - 1265.8, 1655.4, 2045.0, 2436.7, 2832.9, 3225.3, 3618.2, 4013.8
   * - With the start-up file, code written at 1 ns
     - 1288.7, 1697.9, 2108.4, 2519.4, 2935.1, 3347.3, 3760.2, 4176.1
   * - With the start-up file, code written at 6 ns
     - 1288.8, 1697.7, 2108.4, 2519.4, 2935.2, 3347.3, 3760.2, 4176.1
   * - Table bench by ``signoff sim``
     - 1288.7, 1697.0, 2107.7, 2519.4, 2935.0, 3347.3, 3759.9, 4176.1

The time of the write moves no delay by more than 0.2 ps, and the whole offset
lies between the runs with and without the start-up file. Under the sign-off
the short bench and the table bench agreed within 1.31 ps at all 32 codes of
the short bench with the DTC of revision 7bf90fb, and within 1.43, 0.85 and
3.44 ps at tt, ss and ff with the DTC of this note. A different grid of time
points moves single entries by up to about 2 ps (note 3.3.2).

At passives_slow_devices_fast the high resistors lower the starving current,
so the coarse step grows to 665 ps, while the unstarved fine driver with fast
devices and the 2 um by 2 um units gave a fine span of only 616 ps. The fine
units are now 2 um by 2.6 um, every unit alike, so the binary ratios still
hold. A first try with 2.35 um units alone met the cover there (1.0704) and
kept the INL at tt and ff within 0.7 ps of its figures before (7.23 and 6.19
ps), but the INL at ss rose from 6.02 to 8.77 ps. The fine curve's bow grows
with the fine span, and at ss, where a coarse step is only 28 fine codes, the
mapping reads its steep first part in every tap. A larger fixed load barely
changed the bow. An output inverter four times wider (``XOP`` and ``XON``, 8.0
and 4.0 um) halved it, and the units were lengthened to 2.6 um to keep the
span.

The bow was taken from one-tap runs of the same fixture, tap 1 and all 64 fine
codes at ss, with the sign-off's start-up file. These runs reproduced the
table bench's tap 1 within 0.5 ps. The variants are given in the following
table, where the bow is the largest deviation from the line through fine codes
0 and 63.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Unit length (um)
     - Output inverter, PMOS and NMOS (um)
     - Fine span at tap 1 (ps)
     - Bow (ps)
   * - 2.0, revision 7bf90fb
     - 2.0 and 1.0
     - 932.8
     - 7.0
   * - 2.35
     - 2.0 and 1.0
     - 1080.3
     - 8.9
   * - 2.35, fixed load 8 um by 18.8 um
     - 2.0 and 1.0
     - 1074.8
     - 8.6
   * - 2.35, fixed load 8 um by 22 um
     - 2.0 and 1.0
     - 1069.9
     - 8.4
   * - 2.6
     - 2.0 and 1.0
     - 1184.6
     - 10.3
   * - 2.35
     - 4.0 and 2.0
     - 1010.0
     - 5.8
   * - 2.5
     - 4.0 and 2.0
     - 1069.5
     - 6.9
   * - 2.5
     - 6.0 and 3.0
     - 1045.2
     - 5.2
   * - 2.6
     - 6.0 and 3.0
     - 1083.8
     - 5.6
   * - 2.6, kept
     - 8.0 and 4.0
     - 1076.5
     - 4.7

The wider inverter also shortens every delay. Fine code 0 of tap 1 at ss came
112 ps earlier than with the 2.35 um units and the narrow inverter, and code
(0, 0) at tt takes 1.2055 ns against 1.2887 ns before. The longest code at
slow_cold takes 9.465 ns, against 9.434 ns with the new latch alone. The fine
LSB at tt is now 11.67 ps against 10.12 ps, above the 5 to 10 ps of the
frequency plan.

The span at fast_hot_low is 2.355 ns, 4 % short, and the mapping finds no
preset there because one 450 MHz period is beyond the codes in range. The
coarse step follows the starving current from the bias block, which rises with
temperature and falls with the resistor, so it spreads from 256 ps at
fast_hot_low to 890 ps at slow_cold. The reference stays high for 10 ns, and a
code whose delay passes that loses its output edge. The span at fast_hot_low
cannot grow by sizing the DTC without pushing the longest code at slow_cold
past 10 ns, as the two attempts in the following table show. Each was run by
the short bench at both crossings, and its span is taken from codes (0, 0) and
(7, 63) of that bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Design
     - Span at fast_hot_low (ns)
     - Code (7, 63) at slow_cold
   * - Kept: units 2.6 um, inverter 8.0 and 4.0 um (table bench)
     - 2.355
     - 9.465 ns
   * - A: units 2.35 um, starving devices 3.2 um instead of 3.5 um
     - 2.519
     - no output edge
   * - B: units 2.9 um, starving devices 3.5 um
     - 2.490
     - no output edge

A DTC bias that follows the stage delay, or a starving mirror trimmed from the
DTC gain that LMS measures, would narrow the spread. Both lie outside the DTC.

The table bench's figures before and after the change are given in the
following table, each cell with the figure before and then after. The figures
before come from the run of note 7.14 at the crossings, from the runs of note
7.2 at ss and ff and from a run of revision 7bf90fb at tt. At slow_cold the
figures before come from codes that the register did not take. The CPU time is
the bench's own ngspice time, except for the crossings before, which give the
time of the processes that signoff started.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Span (ns)
     - Fine cover
     - INL (ps)
     - CPU (s)
   * - tt
     - 3.5231, 3.6236
     - 1.5273, 1.7694
     - 6.95, 3.54
     - 383, 428
   * - ss
     - 4.2730, 4.4186
     - 1.9325, 2.2281
     - 6.02, 6.13
     - 389, 477
   * - ff
     - 2.9137, 2.9783
     - 1.1511, 1.3106
     - 5.53, 6.36
     - 536, 615
   * - slow_cold
     - 7.321, 7.463
     - 0.119, 1.432
     - none, 5.82
     - 642, 579
   * - fast_hot_low
     - 2.276, 2.355
     - 1.844, 2.155
     - none, none
     - 343, 349
   * - passives_slow_devices_fast
     - 5.205, 5.291
     - 0.919, 1.057
     - none, 5.34
     - 771, 757
   * - passives_fast_devices_slow
     - 3.197, 3.301
     - 1.678, 1.957
     - 9.82, 10.32
     - 434, 406

Every table run after the change counted no wrong output edge. The short
bench's figures are given in the following table, with the DNL at the bit-5
carry in LSB and each cell again with the figure before and then after. The
figures before come from runs of revision 7bf90fb at tt, ss and ff and from
the run of note 7.14 at the crossings, where the bench stopped at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Carry DNL (LSB)
     - Fine cover
     - CPU (s)
   * - tt
     - 0.2013, 0.2242
     - 1.5285, 1.7686
     - 22, 27
   * - ss
     - 0.1814, 0.1690
     - 1.9336, 2.2296
     - 22, 25
   * - ff
     - 0.6985, 0.7270
     - 1.1484, 1.3131
     - 34, 39
   * - slow_cold
     - none, 0.2395
     - none, 1.4323
     - 41, 40
   * - fast_hot_low
     - 0.315, 0.2422
     - 1.841, 2.1532
     - 21, 26
   * - passives_slow_devices_fast
     - 0.559, 0.4253
     - 0.931, 1.0586
     - 47, 53
   * - passives_fast_devices_slow
     - 0.209, 0.2019
     - 1.676, 1.9568
     - 23, 30

The planted fault of note 7.3, regenerated for the longer units, applies to
the new file. On a copy with it applied the short bench read a carry DNL of
-22.11, -21.75 and -22.44 LSB and a fine cover of 1.308, 1.648 and 0.965 at
tt, ss and ff, so row dtc_carry_dnl catches it at every corner.

The DTC mismatch samples of row dtc_inl, the model bench, the settling run and
the run on transistors alone were not run with the new DTC. Each of them takes
its DTC figures from its own simulation, so their figures will move with the
coarser fine LSB.

The shared inverter of the register pulse broke the model bench at every
corner in its first run with this DTC (scratch runs of 23 December 2026).
The timing-noise deck cuts the DTC's back end out of dtc.sp and drops the
register devices by name, and the new inverter's devices were not in that
list, so pulse and pulseb came out as unwired ports and the bench stopped
after the model had run. They are now dropped with the other register
devices (``BACK_DROP`` in ``kazclk/blocknoise.py``), and the model bench of
the CI rehearsal of revision 7c49e61 ran through at every corner.

7.14.3 LDO at light load and the ring-load section
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot_low the LDO's loop gain at 0.26 mA was 33.3 dB, against at
least 41 dB. The 800 um pass device at ff and 125 C carried the light load
and the 113 uA minimum load at 0.37 V of gate drive, so the pass gate sat at
1.342 V while the PMOS cascode's source was at 1.367 V. The cascode had left
saturation, the folded cascode's gain collapsed, and VREG sat 6.5 mV above
vref.

The minimum load is now six times larger (xmbl 96/2 instead of 16/2, 48
copies of the tail diode), 440 uA at tt and 280 to 755 uA over the seven
corners. It pulls the pass gate at fast_hot_low and 0.26 mA down to 1.262 V,
where the loop gain is 43.7 dB. Its switch is 12 um wide instead of 2 um,
so the sink keeps 0.24 V above saturation at passives_fast_devices_slow,
where the old sink kept 0.21 V. The LDO draws 367 uA more at tt, which is
0.66 mW from the 1.8 V supply.

At tt, ss and ff the phase margin with the ring's current rises by 0.5 to
1.1 degrees, the crossover by 1.1 to 2.0 MHz and the dropout by up to
2.7 mV, the noise is unchanged, and the loop gain falls by at most 0.1 dB
(at 10 mA). The phase margin at 0.26 mA rises by 14 degrees there, and the
VREG dip at the ring's start falls by 32 to 41 % at every corner. The
following table gives the figures before and after the change, from
``signoff sim`` runs of the ldo bench on the working tree of 23 December
2026 (schematic). Each cell reads before, then after. The minimum load
current is from scratch decks with the bench's netlist and each run's
cells.

.. list-table::
   :header-rows: 1
   :widths: 26 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss
     - ff
     - slow_cold
     - fast_hot_low
     - passives_slow_devices_fast
     - passives_fast_devices_slow
   * - loop gain at 0.26 mA (dB)
     - 64.9, 65.3
     - 56.9, 62.4
     - 66.0, 66.2
     - 63.6, 63.8
     - 33.3, 43.7
     - 61.6, 61.8
     - 61.4, 67.1
   * - loop gain at 2.6 mA (dB)
     - 64.4, 64.5
     - 62.7, 62.7
     - 65.4, 65.5
     - 63.2, 63.2
     - 53.2, 56.0
     - 61.3, 61.3
     - 64.9, 64.6
   * - loop gain at 10 mA (dB)
     - 62.4, 62.4
     - 60.7, 60.6
     - 63.9, 63.9
     - 61.1, 61.1
     - 65.9, 66.0
     - 60.6, 60.6
     - 65.9, 66.0
   * - phase margin at 2.6 mA (degrees)
     - 73.3, 73.9
     - 74.0, 75.1
     - 73.0, 73.5
     - 77.3, 77.3
     - 63.9, 65.8
     - 83.5, 83.8
     - 61.6, 63.0
   * - phase margin at 0.26 mA (degrees)
     - 38.6, 53.1
     - 36.5, 50.7
     - 40.0, 54.1
     - 44.8, 57.0
     - 44.1, 48.1
     - 46.5, 58.4
     - 30.2, 45.9
   * - crossover at 2.6 mA (MHz)
     - 20.9, 22.5
     - 14.5, 15.6
     - 27.2, 29.2
     - 20.8, 21.9
     - 18.3, 20.1
     - 18.5, 19.4
     - 21.1, 23.4
   * - dropout at 10 mA (mV)
     - 66.3, 68.6
     - 74.0, 76.7
     - 73.3, 73.4
     - 78.3, 80.6
     - 57.1, 60.2
     - 63.7, 65.0
     - 96.3, 96.9
   * - VREG noise at 100 kHz (nV/rtHz)
     - 13.9, 13.9
     - 14.9, 14.9
     - 13.3, 13.3
     - 13.5, 13.5
     - 13.3, 13.3
     - 15.4, 15.4
     - 12.6, 12.6
   * - VREG dip at the ring's start (mV)
     - 67.1, 42.4
     - 85.9, 52.1
     - 56.5, 36.8
     - none, 30.3
     - 86.0, 58.2
     - 66.7, 43.8
     - 72.9, 43.2
   * - minimum load (uA)
     - 73, 440
     - 77, 465
     - 73, 438
     - 52, 312
     - 113, 677
     - 47, 280
     - 126, 755

The noise is highest at 100 kHz at every corner, so the figure at 100 kHz is
also the largest from 100 kHz to 25 MHz. The rejection from the LDO's own
supply to VREG at 10 kHz and 2.6 mA is unchanged within 0.2 dB except at
fast_hot_low, where it falls from -48.1 to -45.3 dB, and at 0.26 mA there
it improves from -26.7 to -38.7 dB (scratch decks).

Smaller sinks and a narrower pass device were also tried, in scratch decks
that run the bench's operating point, loop gain, noise and dropout on the
same netlist. The following table gives their figures at fast_hot_low.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Change
     - Pass gate at 0.26 mA (V)
     - Loop gain at 0.26 mA (dB)
     - Dropout at 10 mA (mV)
     - Rejection at 2.6 mA, 10 kHz (dB)
   * - none
     - 1.342
     - 33.3
     - 57.1
     - -48.1
   * - sink twice as wide
     - 1.320
     - 35.9
     - 57.7
     - -47.4
   * - sink four times as wide
     - 1.287
     - 40.3
     - 59.0
     - -46.3
   * - pass device 600 um
     - 1.317
     - 35.8
     - 75.0
     - -44.3
   * - pass device 400 um
     - 1.282
     - 39.9
     - 110.5
     - -41.2
   * - pass device 600 um, sink four times as wide
     - 1.261
     - 43.5
     - 77.7
     - -43.3
   * - sink six times as wide, 6 um switch
     - 1.263
     - 43.6
     - 60.1
     - -45.4

The loop gain at 0.26 mA follows the pass gate alone, and about 1.26 V is
needed for 43 dB. The 600 um device with the sink four times as wide costs
0.39 mW at tt instead of 0.66 mW, but it raises the dropout to 89 to 105 mV
at tt, ss and slow_cold and lowers the rejection by 4.8 dB at fast_hot_low,
so the larger sink alone was taken.

The bench's ring-load section timed 20 ring periods from 150 ns, and the
transient ends at 180 ns, which needs more than 667 MHz. Band 10 runs at
524.6 MHz at slow_cold, so the measure failed and voided the run. The
section now counts the whole periods from the first rising edge after
150 ns to the last before 180 ns and divides by their time. It counts 15
periods at slow_cold and 21 to 33 elsewhere, and the frequency at the other
six corners reads within 0.05 % of the old 20-period figure, the larger
minimum load included.

The following table gives the CPU time of each run on a machine shared with
other simulations, so the times follow the load. The slow_cold run before the
change ran every section, and the failed measure voided it. The times before
the change at tt, ss, ff and fast_hot_low are from a second run of the old
LDO on the bias block of revision 7bf90fb.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Corner
     - Before (s)
     - After (s)
   * - tt
     - 40.5
     - 44.3
   * - ss
     - 35.5
     - 40.5
   * - ff
     - 55.3
     - 58.3
   * - slow_cold
     - 65.9
     - 47.4
   * - fast_hot_low
     - 44.3
     - 46.4
   * - passives_slow_devices_fast
     - 59.3
     - 62.1
   * - passives_fast_devices_slow
     - 44.8
     - 47.3

The runs after the change used the bias block of revision 7bf90fb, and the
first runs before it a bias block that was being edited. The old LDO and
bench on the bias block of revision 7bf90fb gave the same figures within
0.3 % at tt, ss, ff and fast_hot_low, and the same offset within 12 uV. The tuning, power and
closed-loop benches were not run with the larger minimum load.

7.14.4 Bias, DAC and start-up at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the start-up boost of note 3.5.10 and the LDO of note 7.14.3 in place,
the start-up, DAC and bias benches were run at the four crossings (``signoff
sim benches/crossings.toml BENCH --corner NAME``, working tree of 23
December 2026 with the circuits of notes 3.5.10 and 7.14.1 to 7.14.3,
schematic). Their figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - slow_cold
     - fast_hot_low
     - passives_slow_devices_fast
     - passives_fast_devices_slow
   * - VREG within half a unit after en_dac (us, at most 4.0)
     - **12.0, never**
     - 3.25
     - **4.10**
     - **11.14**
   * - VREG at the end of the cold stretch against its operating point (mV)
     - -0.90
     - -0.17
     - +0.12
     - -0.95
   * - LDO's own start at wake (us)
     - 4.00, never
     - 0.18
     - 0.49
     - 0.27
   * - DAC current (uA, at least 150)
     - **110.6**
     - 254.0
     - **102.4**
     - 277.6
   * - vref at codes 0 and 64 (V)
     - 1.155, 1.215
     - 1.355, 1.468
     - 1.088, 1.144
     - 1.464, 1.586
   * - window (mV)
     - 60.5
     - 112.9
     - 56.2
     - 122.5
   * - smallest DNL (LSB, at least -0.5)
     - -0.08
     - -0.03
     - -0.02
     - -0.09
   * - filter pole (MHz)
     - 5.09
     - 7.46
     - 4.98
     - 7.35
   * - bias outputs settled (us)
     - 3.38 to 3.46
     - 2.32 to 2.34
     - 2.66 to 3.75
     - 3.11 to 3.13

At slow_cold and passives_fast_devices_slow VREG ends the cold stretch about
one DAC unit (0.94 and 1.91 mV a unit) away from the operating point of the
same deck, so it never comes within half a unit inside the bench's window.
At slow_cold the wake does the same. The follower's offset and the 2 kHz
filter's slow tail are the likely cause, and it was not traced. The DAC
current follows the bias current, which the high resistors lower, so the
crossings with high resistors give 102 to 111 uA against the 150 uA of the
plan. The DAC window scales with the same current, as the ring's gain
spread needs at the three corners. The level itself spans 1.088 to 1.586 V
over the crossings, because the resistor ratio no longer cancels the
resistor corner against the devices' corner. Through that window the ring
misses 900 MHz at slow_cold and 450 MHz at fast_hot_low.

7.14.5 Runs not made at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run was started at slow_cold, the crossing where the start-up
bench and the DAC missed most (``signoff sim benches/crossings.toml loop
--corner slow_cold``). It stopped in its ring fit, which found no ring
period in its window from 41.80 to 47.00 ns, so the loop was not run at any
crossing. The tuning bench (about 9 CPU minutes a corner), the run on
transistors alone, whose presets cover tt, ss and ff only, the model bench
and the DTC mismatch samples were not run at the crossings. The divider,
DTC and LDO figures of notes 7.14.1 to 7.14.3 were taken before the start-up
boost, with the bias block of revision 7bf90fb, which the boost did not
change except for two longer power-down devices.
