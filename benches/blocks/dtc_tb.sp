kazclk dtc block testbench
* ============================================================================
* dtc_tb.sp  DTC delay table, fine linearity and code stepping
* ============================================================================

* supplies
* The DTC has its own source so that its current is measured alone.
Vdd     vdd     0  {vdd}
Vdtc    vdtc    0  {vdd}

* ----------------------------------------------------------------------------
* reference
* ----------------------------------------------------------------------------

* Clipped 50 MHz oscillator with 1 ns edges, 50 ohm source and 2 pF of pad.
Vref    source  0  pulse(0 {vdd} 2n 1n 1n 9n 20n)
Rsource source  pad  50
Cpad    pad     0  2p
Xref    pad  ref  vdd  0  refbuf
Cwref   ref     0  4f    $ wire estimate

* clock input of the 50 MHz logic
Xlogic  ref  0  0  vdd  vdd  logic_clock  sky130_fd_sc_hd__clkbuf_4
Clogic  logic_clock  0  20f

* ----------------------------------------------------------------------------
* code and enable from the logic
* ----------------------------------------------------------------------------

* Each code bit is a sequence written by the control section. The coarse
* bits ride on a shared step that swaps the taps 0 and 7 every cycle, about
* 0.8 ns after the rising reference edge, in the stepping run only.
Vstep   step    0     pulse(0 0 3.5n 100p 100p 19.9n 40n)
Vc2     c2_src  step  pwl(0 0)
Vc1     c1_src  step  pwl(0 0)
Vc0     c0_src  step  pwl(0 0)
Vf5     f5_src  0     pwl(0 0)
Vf4     f4_src  0     pwl(0 0)
Vf3     f3_src  0     pwl(0 0)
Vf2     f2_src  0     pwl(0 0)
Vf1     f1_src  0     pwl(0 0)
Vf0     f0_src  0     pwl(0 0)

* Enable falls after six cycles of the stepping run and is held high for the
* static sequence. The bias stays enabled.
Ven     en_src  0     pwl(0 {vdd}  115n {vdd}  115.1n 0)
Vbe     be_src  0     {vdd}

Rc2     c2_src  c2_in  50
Rc1     c1_src  c1_in  50
Rc0     c0_src  c0_in  50
Rf5     f5_src  f5_in  50
Rf4     f4_src  f4_in  50
Rf3     f3_src  f3_in  50
Rf2     f2_src  f2_in  50
Rf1     f1_src  f1_in  50
Rf0     f0_src  f0_in  50
Ren     en_src  en_in  50
Rbe     be_src  be_in  50

xb1     c2_in  0  0  vdd  vdd  c2  sky130_fd_sc_hd__buf_1
xb2     c1_in  0  0  vdd  vdd  c1  sky130_fd_sc_hd__buf_1
xb3     c0_in  0  0  vdd  vdd  c0  sky130_fd_sc_hd__buf_1
xb4     f5_in  0  0  vdd  vdd  f5  sky130_fd_sc_hd__buf_1
xb5     f4_in  0  0  vdd  vdd  f4  sky130_fd_sc_hd__buf_1
xb6     f3_in  0  0  vdd  vdd  f3  sky130_fd_sc_hd__buf_1
xb7     f2_in  0  0  vdd  vdd  f2  sky130_fd_sc_hd__buf_1
xb8     f1_in  0  0  vdd  vdd  f1  sky130_fd_sc_hd__buf_1
xb9     f0_in  0  0  vdd  vdd  f0  sky130_fd_sc_hd__buf_1
xb10    en_in  0  0  vdd  vdd  en  sky130_fd_sc_hd__buf_1
xb11    be_in  0  0  vdd  vdd  bias_en  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------------

* bias
* The bias filters take microseconds from a cold start, so every run starts
* from the operating point with the bias enabled. The unused outputs end in
* resistors that keep their mirrors saturated.
Xbias   bias_en  ibias  ildo  idac  vdd  0  bias
Rldo    ildo  0  50k
Rdac    idac  0  50k

* converter
Xdut    ref  out  c2 c1 c0 f5 f4 f3 f2 f1 f0  en  ibias  vdtc  0  dtc

* detector, divider output parked low
Cwout   out  0  2f    $ wire estimate
Xdiv    0    0  0  vdd  vdd  d   sky130_fd_sc_hd__buf_2
Xdivb   d    0  0  vdd  vdd  db  sky130_fd_sc_hd__inv_2
Cwdiv   d    0  3f    $ wire estimate
Xpd     out  d  db  q  vdd  0  bbpd
Xsign   q    0  0   vdd  vdd  sign  sky130_fd_sc_hd__buf_2
Cwsign  sign 0  10f   $ wire estimate

.options method=trap
.csparam supply={vdd}

.control
option klu
let half   = 0.5*supply
let high   = 0.95*supply
let points = 0

* ----------------------------------------------------------------------------
* static sequence
* ----------------------------------------------------------------------------

* Every tap at fine 0 and 63, then a subset of fine codes at tap 3: each
* carry of the low four bits, the two carries of the upper bits, and
* codes spread over the range for the bow of the fine curve.
compose fine_codes values 1 2 3 4 7 8 15 16 31 32 47 48
let runs       = 16 + length(fine_codes)
let run_tap    = vector(runs)
let run_fine   = vector(runs)
let run_delay  = vector(runs)
let n = 0
while n < 16
  let run_tap[n]  = floor(n/2)
  let run_fine[n] = 63*(n - 2*floor(n/2))
  let n = n + 1
end
while n < runs
  let run_tap[n]  = 3
  let run_fine[n] = fine_codes[n-16]
  let n = n + 1
end

* One reference cycle a code, all from one operating point. The reference
* starts high, falls at 0.2 ns, stays low for 6 ns and rises, so the
* register takes the code on the falling edge and the rising edge after it
* is measured. The reference then stays high for 46 ns, because with 6 ns
* the chain had not settled from the last edge and the delays came out 1 to
* 8 ps longer than from an operating point.
let period = 54n
alter @vref[pulse] = [ $&supply 0 0.2n 1n 1n 6n $&period ]
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]

* code bits, changed at the start of each falling edge
let bit = 0
while bit < 9
  let weight = 2^bit
  let wave   = vector(4*runs)
  let last   = 0
  let n = 0
  while n < runs
    let code  = 64*run_tap[n] + run_fine[n]
    let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    let wave[4*n]   = n*period + 0.2n
    let wave[4*n+1] = last
    let wave[4*n+2] = n*period + 0.3n
    let wave[4*n+3] = level
    let last = level
    let n = n + 1
  end
  let wave[1] = wave[3]
  if bit eq 0
    alter @vf0[pwl] = [ $&wave ]
  end
  if bit eq 1
    alter @vf1[pwl] = [ $&wave ]
  end
  if bit eq 2
    alter @vf2[pwl] = [ $&wave ]
  end
  if bit eq 3
    alter @vf3[pwl] = [ $&wave ]
  end
  if bit eq 4
    alter @vf4[pwl] = [ $&wave ]
  end
  if bit eq 5
    alter @vf5[pwl] = [ $&wave ]
  end
  if bit eq 6
    alter @vc0[pwl] = [ $&wave ]
  end
  if bit eq 7
    alter @vc1[pwl] = [ $&wave ]
  end
  if bit eq 8
    alter @vc2[pwl] = [ $&wave ]
  end
  let bit = bit + 1
end

* Step limit by window. From 0.2 ns before each rising reference edge until
* the output has risen the step is limited to 20 ps, which moved the delays
* by less than 1.5 ps against 10 ps. Elsewhere only the truncation error
* sets the step. ngspice takes the limit from tstep again on each resume,
* unless nostepsizelimit is set, so the variable switches it.
* The first pause of each transient repeats the message of the operating
* point's failed dynamic gmin stepping. True gmin stepping converges.
let tstop = (runs - 1)*period + 14n
set nostepsizelimit
let next = 7n
stop when time > $&next
tran 20p $&tstop
let n = 0
while n < runs
  delete all
  unset nostepsizelimit
  stop when v(out) > $&high
  resume
  delete all
  set nostepsizelimit
  let next = (n + 1)*period + 7n
  if n lt runs - 1
    stop when time > $&next
  end
  resume
  let n = n + 1
end
delete all
unset nostepsizelimit
let points = points + length(time)

let n = 0
while n < runs
  let start = n*period
  meas tran delay trig v(ref) val=$&half td=$&start rise=1 targ v(out) val=$&half td=$&start rise=1 > /dev/null
  let run_delay[n] = delay
  let n = n + 1
end
destroy all

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------

* delay table at fine 0 and fine 63
let coarse_f0  = vector(8)
let coarse_f63 = vector(8)
let c = 0
while c < 8
  let coarse_f0[c]  = run_delay[2*c]
  let coarse_f63[c] = run_delay[2*c+1]
  let c = c + 1
end
let delay_c0_ns = coarse_f0[0]*1e9
let delay_c1_ns = coarse_f0[1]*1e9
let delay_c2_ns = coarse_f0[2]*1e9
let delay_c3_ns = coarse_f0[3]*1e9
let delay_c4_ns = coarse_f0[4]*1e9
let delay_c5_ns = coarse_f0[5]*1e9
let delay_c6_ns = coarse_f0[6]*1e9
let delay_c7_ns = coarse_f0[7]*1e9
print delay_c0_ns delay_c1_ns delay_c2_ns delay_c3_ns
print delay_c4_ns delay_c5_ns delay_c6_ns delay_c7_ns
let delay_c7_f63_ns = coarse_f63[7]*1e9
print delay_c7_f63_ns

* coarse steps
let steps = coarse_f0[1,7] - coarse_f0[0,6]
let step_max = vecmax(steps)
let coarse_step_max_ps = step_max*1e12
let coarse_step_min_ps = vecmin(steps)*1e12
print coarse_step_max_ps coarse_step_min_ps

* span over every code measured
let span_ns = (vecmax(run_delay) - vecmin(run_delay))*1e9
print span_ns

* fine cover, the smallest over the eight taps
let fine_ratio = vecmin(coarse_f63 - coarse_f0)/step_max
print fine_ratio

* fine LSB, endpoint INL and carry DNL at tap 3
let fine_codes_all = vector(14)
let fine_delays    = vector(14)
let fine_codes_all[0] = 0
let fine_delays[0]    = coarse_f0[3]
let k = 1
while k < 13
  let fine_codes_all[k] = fine_codes[k-1]
  let fine_delays[k]    = run_delay[15+k]
  let k = k + 1
end
let fine_codes_all[13] = 63
let fine_delays[13]    = coarse_f63[3]
let fine_span   = fine_delays[13] - fine_delays[0]
let fine_lsb    = fine_span/63
let fine_lsb_ps = fine_lsb*1e12
let codes_per_step = step_max/fine_lsb
let ideal = fine_delays[0] + fine_codes_all*fine_lsb
let fine_inl_ps = vecmax(abs(fine_delays - ideal))*1e12
let fine_dnl_lsb = 0
let k = 1
while k < 14
  if (fine_codes_all[k] - fine_codes_all[k-1]) eq 1
    let dnl = abs((fine_delays[k] - fine_delays[k-1])/fine_lsb - 1)
    if dnl gt fine_dnl_lsb
      let fine_dnl_lsb = dnl
    end
  end
  let k = k + 1
end
print fine_lsb_ps codes_per_step fine_inl_ps fine_dnl_lsb

* ----------------------------------------------------------------------------
* code stepping between taps 0 and 7
* ----------------------------------------------------------------------------

* Six cycles swap the taps every cycle at fine 63, where the fine node falls
* last, then one cycle with en low must give no edge. The step is limited to
* 20 ps from each rising reference edge until the output has risen.
alter @vc2[pwl] = [ 0 0 ]
alter @vc1[pwl] = [ 0 0 ]
alter @vc0[pwl] = [ 0 0 ]
alter @vf5[pwl] = [ 0 $&supply ]
alter @vf4[pwl] = [ 0 $&supply ]
alter @vf3[pwl] = [ 0 $&supply ]
alter @vf2[pwl] = [ 0 $&supply ]
alter @vf1[pwl] = [ 0 $&supply ]
alter @vf0[pwl] = [ 0 $&supply ]
alter @ven[pwl] = [ 0 $&supply 115n $&supply 115.1n 0 ]
alter @vstep[pulse] = [ 0 $&supply 3.5n 100p 100p 19.9n 40n ]
alter @vref[pulse] = [ 0 $&supply 2n 1n 1n 9n 20n ]
stop when v(out) > $&high
tran 20p 142n
let m = 1
while m < 6
  delete all
  set nostepsizelimit
  let next = m*20n + 1.8n
  stop when time > $&next
  resume
  delete all
  unset nostepsizelimit
  stop when v(out) > $&high
  resume
  let m = m + 1
end
delete all
set nostepsizelimit
resume
unset nostepsizelimit
let steps_run = length(time)
let points = points + steps_run

let window   = time lt 115n
let idle     = time gt 120n
let ref_high = v(ref) gt half
let out_high = v(out) gt half
let out_runt = v(out) gt 0.2*supply
let ref_up   = (ref_high[1,steps_run-1] - ref_high[0,steps_run-2]) gt 0.5
let out_up   = (out_high[1,steps_run-1] - out_high[0,steps_run-2]) gt 0.5
let runt_up  = (out_runt[1,steps_run-1] - out_runt[0,steps_run-2]) gt 0.5
let on_time  = window[1,steps_run-1]
let off_time = idle[1,steps_run-1]
let ref_edges      = mean(ref_up*on_time)*(steps_run-1)
let out_edges      = mean(out_up*on_time)*(steps_run-1)
let out_runt_edges = mean(runt_up*on_time)*(steps_run-1)
let edge_error     = out_edges - ref_edges
let runt_error     = out_runt_edges - ref_edges
let out_edges_off  = mean(runt_up*off_time)*(steps_run-1)
print edge_error runt_error out_edges_off

* late cycles against the static table
meas tran step_tap0 trig v(ref) val=$&half rise=5 targ v(out) val=$&half rise=5 > /dev/null
meas tran step_tap7 trig v(ref) val=$&half rise=6 targ v(out) val=$&half rise=6 > /dev/null
let step_tap0_error_ps = (step_tap0 - coarse_f63[0])*1e12
let step_tap7_error_ps = (step_tap7 - coarse_f63[7])*1e12
print step_tap0_error_ps step_tap7_error_ps

* output edge and supply
let low  = 0.2*supply
let high = 0.8*supply
meas tran out_rise trig v(out) val=$&low rise=6 targ v(out) val=$&high rise=6 > /dev/null
meas tran dtc_current avg i(Vdtc) from=22n to=102n > /dev/null
let out_rise_ps = out_rise*1e12
let dtc_current_ua = -1e6*dtc_current
print out_rise_ps dtc_current_ua

let time_points = points
print time_points
.endc
.end
