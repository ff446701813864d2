* ============================================================================
* dtc_tb.sp  DTC fixture, reference buffer to detector
* ============================================================================

* The command bench `dtc` (kazclk/dtcbench.py) includes this fixture and adds
* the reference source, the code and enable sequences and the control.

* supplies
* The DTC has its own source so that its current is measured alone.
Vdd     vdd     0  {vdd}
Vdtc    vdtc    0  {vdd}

* ----------------------------------------------------------------------------
* reference
* ----------------------------------------------------------------------------

* Clipped 50 MHz oscillator (source, written by the bench) through 50 ohm
* into 2 pF of pad.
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
* The bias filters take microseconds from a cold start, so the run starts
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
Xdivc   d    0  0  vdd  vdd  dc  sky130_fd_sc_hd__clkbuf_2
Cwdiv   d    0  3f    $ wire estimate
Cwdc    dc   0  10f   $ wire estimate, route to the logic
Xpd     out  d  db  q  vdd  0  bbpd
Xsign   q    0  0   vdd  vdd  sign  sky130_fd_sc_hd__buf_2
Cwsign  sign 0  10f   $ wire estimate
