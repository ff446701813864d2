* ==========================================================================
* div.sp  extended-range divider with modulus register
* ==========================================================================

* --------------------------------------------------------------------------
* gate cells
* --------------------------------------------------------------------------

* inverter
.subckt div_inv a y vdd vss
XMp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ local loads only
XMn     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ half the pull-up
.ends div_inv

* two-input nand
.subckt div_nand a b y vdd vss
XMpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ parallel pull-ups
XMpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ parallel pull-ups
XMna    y      a      x      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XMnb    x      b      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
.ends div_nand

* two-input nor
.subckt div_nor a b y vdd vss
XMpa    x      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ two in series
XMpb    y      b      x      vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ two in series
XMna    y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ parallel pull-downs
XMnb    y      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ parallel pull-downs
.ends div_nor

* latch, transparent while clk is low
.subckt div_latch d clk q vdd vss
XMi1    clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ local clock inverse
XMi2    clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ local clock inverse
XMt1    tu     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input tristate
XMt2    qb     clk    tu     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input tristate
XMt3    qb     clkb   td     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ input tristate
XMt4    td     d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ input tristate
XMq1    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives one gate
XMq2    q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ drives one gate
XMf1    fu     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, minimum
XMf2    qb     clkb   fu     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, minimum
XMf3    qb     clk    fd     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, minimum
XMf4    fd     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ feedback, minimum
.ends div_latch

* TSPC flop with a kept output
.subckt div_flop d ck q qb vdd vss
XM1     x1     ck     u      vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ same as the 2/3 cell
XM2     u      d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ same as the 2/3 cell
XM3     x1     d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ single pull-down
XM4     x2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ precharge
XM5     x2     x1     e      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XM6     e      ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XM7     qb     x2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives the output inverter
XM8     qb     x2     f      vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XM9     f      ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XM10    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ local loads only
XM11    q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ half the pull-up
XM12    qb     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak keeper
XM13    qb     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak keeper
.ends div_flop

* --------------------------------------------------------------------------
* held 2/3 cell
* --------------------------------------------------------------------------
* The reset hold can stop the clocks of the later cells high, and the
* stage-1 and stage-2 nodes of their flops then float. At ff and 125 C they
* leaked to the wrong level within a 28 ns hold. Each stage-2 node is latched
* by a sense inverter and weak feedback, and its stage-1 node is held low
* while stage 2 is high. The pull-downs run through the clocked foot, so that
* precharge is not fought, and the feedback follows stage 2 itself, so that a
* stale stage-3 output cannot fight the evaluation. The first cell stops with
* its clock low and keeps the plain cell.

.subckt div23_held ck p modin modout out q1b q2b modb vdd vss
Xcore   ck     p      modin  modout out    q1b    q2b    modb   q2
+       c1     c2     ce     s1     s2     se     m1     m2     me     vdd vss div23_core

* count flop
XMch1   c2b    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMch2   c2b    c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMch3   c2     c2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, loses to the evaluate stack
XMch4   c2     c2b    ce     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, only while the clock is high
XMch5   c1     c2     ce     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, little droop before stage 2 falls

* swallow flop
XMsh1   s2b    s2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMsh2   s2b    s2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMsh3   s2     s2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, loses to the evaluate stack
XMsh4   s2     s2b    se     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, only while the clock is high
XMsh5   s1     s2     se     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, little droop before stage 2 falls

* modulus flop
XMmh1   m2b    m2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMmh2   m2b    m2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ sense, minimum load on stage 2
XMmh3   m2     m2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, loses to the evaluate stack
XMmh4   m2     m2b    me     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, only while the clock is high
XMmh5   m1     m2     me     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, little droop before stage 2 falls
.ends div23_held

* --------------------------------------------------------------------------
* divider
* --------------------------------------------------------------------------

.subckt div ck p4 p3 p2 p1 p0 rst out vdd vss

* reset hold
* While rst is high the ring clock to the first cell stops one cycle after
* the next rising fire, so the chain waits in that state and counts again
* from the second ring edge after rst falls. Only a rising fire arms the
* hold, because fire stays high for several cycles after each boundary. rst
* must stay high for one divider period plus three ring cycles.
Xsync   rst    ck     rsync  rsyncb vdd vss div_flop
Xfired  fire   ck     fired  firedb vdd vss div_flop
Xrise   fire   firedb riseb  vdd vss div_nand
Xarmed  heldb  riseb  armed  vdd vss div_nand
Xhold   rsync  armed  holdb  vdd vss div_nand
Xhnext  holdb  hnext  vdd vss div_inv
Xheld   hnext  ck     held   heldb  vdd vss div_flop
Xgate0  holdb  ck     run0   vdd vss div_latch
Xck0a   ck     run0   ck0b   vdd vss div_nand
Xck0b   ck0b   ck0    vdd vss div_inv

* 2/3 chain
Xcell0  ck0    r0     mod1   mod0   q0     q1b0   q2b0   modb0  vdd vss div23
Xcell1  q0     r1     mod2   mod1   q1     q1b1   q2b1   modb1  vdd vss div23_held
Xcell2  q1     r2     modin2 mod2   q2     q1b2   q2b2   modb2  vdd vss div23_held
Xcell3  ck3    p3on   vdd    mod3   q3     q1b3   q2b3   modb3  vdd vss div23_held

* fourth cell bypass
* With p4 low the fourth cell runs until its out is high and then its clock
* stops, which is the state it must hold when the next count of 16 or more
* starts. The stop uses p4 ahead of the register because the fourth cell
* takes its decision on the boundary edge itself, and so does p3.
* The same condition forces the cell's state, because a cell that powers up
* with out high stops at once and would otherwise keep a low mod3, which
* starves the chain of boundaries while r4 is still high. The force waits for
* out high so that a count of 16 or more in progress when p4 falls is
* finished.
Xmod3    mod3   mod3b  vdd vss div_inv
Xmodin2  mod3b  r4     modin2 vdd vss div_nand
Xp4inv   p4     p4b    vdd vss div_inv
Xrun3    p4b    q3     run3   vdd vss div_nand
Xstart3  run3   start3 vdd vss div_inv
XMs1    q1b3   start3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ out high, beats the long keeper
XMs2    modb3  start3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ mod3 high, beats the long keeper
XMs3    q2b3   run3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ swallow state low, beats the long keeper
Xgate3   run3   q2     run3l  vdd vss div_latch
Xck3a    q2     run3l  ck3b   vdd vss div_nand
Xck3b    ck3b   ck3    vdd vss div_inv
Xp3and   p3     p4     p3onb  vdd vss div_nand
Xp3on    p3onb  p3on   vdd vss div_inv

* output retiming
* mod2 rises on the boundary edge after three cell delays, too late for the
* next ring edge at the slow corner. fire therefore takes mod2 on the second
* ring edge after the boundary, the first one at which q0 is low, and holds
* while mod2 stays high.
Xkeep   fireb  q0     keep   vdd vss div_nand
Xnext   mod2   keep   nextb  vdd vss div_nand
Xnexti  nextb  next   vdd vss div_inv
Xfire   next   ck     fire   fireb  vdd vss div_flop
XMb1    outb   fire   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ predriver, a third of the output stage
XMb2    outb   fire   vss    vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08   $ predriver
XMb3    out    outb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ about 70 ps into 15 fF
XMb4    out    outb   vss    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ about 70 ps into 15 fF

* modulus register
* Loaded on the boundary itself (mod2 rising), two ring cycles before out,
* because the second cell reads p1 on the ring edge that launches out. It is
* also loaded on the restart edge, when held falls. The load is gated by held
* and not by rsync, because rsync rising just after a boundary cut that load
* short and the second cell then took p1 from the register's power-up state.
Xmod2b  mod2   mod2b  vdd vss div_inv
Xclkr   mod2b  held   loadr  vdd vss div_nor
Xreg0   p0     loadr  r0     r0b    vdd vss div_flop
Xreg1   p1     loadr  r1     r1b    vdd vss div_flop
Xreg2   p2     loadr  r2     r2b    vdd vss div_flop
Xreg4   p4     loadr  r4     r4b    vdd vss div_flop

* wiring
Cwck0   ck0    vss    4f                         $ wire estimate
Cwq0    q0     vss    3f                         $ wire estimate
Cwq1    q1     vss    3f                         $ wire estimate
Cwq2    q2     vss    3f                         $ wire estimate
Cwck3   ck3    vss    2f                         $ wire estimate
Cwmod1  mod1   vss    2f                         $ wire estimate
Cwmod2  mod2   vss    4f                         $ wire estimate
Cwmodin2 modin2 vss    2f                         $ wire estimate
Cwmod3  mod3   vss    1f                         $ wire estimate
Cwnext  next   vss    2f                         $ wire estimate
Cwfire  fire   vss    2f                         $ wire estimate
Cwoutb  outb   vss    2f                         $ wire estimate
Cwout   out    vss    3f                         $ wire estimate
Cwloadr loadr  vss    5f                         $ wire estimate
Cwr0    r0     vss    3f                         $ wire estimate
Cwr1    r1     vss    3f                         $ wire estimate
Cwr2    r2     vss    3f                         $ wire estimate
Cwr4    r4     vss    3f                         $ wire estimate
Cwrsync rsync  vss    3f                         $ wire estimate
Cwmod0  mod0   vss    1f                         $ wire estimate
Cwstart3 start3 vss   2f                         $ wire estimate
Cwq1b3  q1b3   vss    1f                         $ wire estimate
Cwq2b3  q2b3   vss    1f                         $ wire estimate
Cwmodb3 modb3  vss    1f                         $ wire estimate

.ends div
