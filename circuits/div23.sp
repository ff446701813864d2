* ==========================================================================
* div23.sp  TSPC divide-by-2/3 cell
* ==========================================================================

* --------------------------------------------------------------------------
* cell core
* --------------------------------------------------------------------------
* The stage-1 and stage-2 nodes and the clocked feet of the three flops are
* ports, so that the divider can hold the state of a cell whose clock stops
* high without loading the first cell.

.subckt div23_core ck p modin modout out q1b q2b modb q2
+                  c1 c2 ce s1 s2 se m1 m2 me vdd vss

* count flop, next q1 = nor(q1, q2), stage 3 gives q1b
XMc1    c1     ck     cu     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ next to the output, no charge sharing
XMc2    cu     q1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as the clock device
XMc3    cu     q2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as the clock device
XMc4    c1     q1b    cd     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ two in series
XMc5    cd     q2b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ two in series
XMc6    c2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ precharge
XMc7    c2     c1     ce     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMc8    ce     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMc9    q1b    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives two input stages and out
XMc10   q1b    c2     cf     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XMc11   cf     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series

* swallow flop, next q2 = q1 and p and modin
XMs1    s1     ck     su     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ next to the output, no charge sharing
XMs2    su     out    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMs3    su     p      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMs4    su     modin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMs5    s1     out    sd1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMs6    sd1    p      sd2    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMs7    sd2    modin  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMs8    s2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ precharge
XMs9    s2     s1     se     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMs10   se     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMs11   q2b    s2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives two input stages
XMs12   q2b    s2     sf     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XMs13   sf     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series

* modulus flop, next mod = modin and not (q1 or q2)
XMm1    m1     ck     mu     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ next to the output, no charge sharing
XMm2    mu     modin  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMm3    mu     q1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMm4    mu     q2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ three parallel, light
XMm5    m1     modin  md1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMm6    md1    q1b    md2    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMm7    md2    q2b    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series
XMm8    m2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ precharge
XMm9    m2     m1     me     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMm10   me     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series, fast discharge
XMm11   modb   m2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives the modout inverter
XMm12   modb   m2     mf     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series
XMm13   mf     ck     vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two in series

* outputs
XMo1    out    q1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ next cell clock, about 15 fF
XMo2    out    q1b    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ next cell clock, about 15 fF
XMo3    modout modb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ one input stage and a gate
XMo4    modout modb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ one input stage and a gate
XMo5    q2     q2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ keeper sense only
XMo6    q2     q2b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ keeper sense only

* keepers
* The stage-3 nodes float while ck is low. Weak feedback holds them when the
* clock is stopped (fourth cell bypassed, divider held in reset). They are
* also ports, so that the divider can force the fourth cell's state without
* loading the faster cells.
XMk1    q1b    out    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel
XMk2    q1b    out    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel
XMk3    q2b    q2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel
XMk4    q2b    q2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel
XMk5    modb   modout vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel
XMk6    modb   modout vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, long channel

* wiring
Cwq1b   q1b    vss    2f                         $ wire estimate
Cwq2b   q2b    vss    2f                         $ wire estimate
Cwmodb  modb   vss    1f                         $ wire estimate
Cwck    ck     vss    3f                         $ wire estimate
Cwout   out    vss    3f                         $ wire estimate

.ends div23_core

* --------------------------------------------------------------------------
* cell
* --------------------------------------------------------------------------

.subckt div23 ck p modin modout out q1b q2b modb vdd vss
Xcore   ck     p      modin  modout out    q1b    q2b    modb   q2
+       c1     c2     ce     s1     s2     se     m1     m2     me     vdd vss div23_core
.ends div23
