* =============================================================================
* dac.sp  6-bit current-steering DAC with dither unit and RC filter
* =============================================================================

* vref is a fixed level, multiplied up by a resistor ratio, plus the DAC
* current through the upper resistor. The level is the gate voltage of the
* reference diode, a MOS gate-source voltage (falling with temperature)
* plus 10 uA through 25 kohm (rising), flat to 10 % over the corners.
* An amplifier holds fb at that level (ngf, after the gate filter) through
* the string ra and rb, so
*   vref = ngf (1 + ra/rb) + idac ra
* and the resistor corner cancels in ra/rb. The DAC units, copies of the
* bias current, add their current in ra, so the window scales with the
* bias current times ra, which tracks the ring's gain spread.
*
* Every unit is a 2.5 uA sink with 100 kohm degeneration under a cascode
* gated from vo, steered into fb or to the dump at vdd. The cascode keeps
* the sink's drain still when vdd moves, so a supply step does not reach
* the filtered gate through the sink's drain capacitance. A group of k
* units is drawn as k fingers of the unit sink (nf = k), with approximate
* junction areas of k/2 drain and k/2+1 source strips of 0.29 um. The
* group's cascode and switches are single wide fingers. The kit bins by
* total width but evaluates a fingered device at its finger width, which
* puts a 0.5 um finger outside its bin (negative Pclm, fatal at ss).
*
* Each group resistor is one wide res_high_po. Its width is solved from the
* kit model's edge and head terms for exactly 1/k of the unit at tt. The
* width offset of the ss and ff corners then moves the major carry by about
* 0.2 of a unit.

.subckt dac d5 d4 d3 d2 d1 d0 dith en ibias vref vdd vss

* ---------------------------------------------------------------- enable logic
xmeni  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmepi  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Start-up timers. tmr1 and tmr2 are held at vdd while en is low, then
* small copies of the reference current discharge them. bst, the boost
* window, lasts 2.0 to 2.5 us, long enough for the bias current to settle
* at ss, and byp, the bypass of the gate filter resistor that follows it,
* ends 3.2 to 4.7 us after en. Once a timer has crossed its inverter, xmtk
* holds it at vss, so bst and byp sit at vss at DC with en high.
xmtp1  tmr1  en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn1  tmr1  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ about 1 uA
xctm1  tmr1  vss   sky130_fd_pr__cap_mim_m3_1 w=33 l=33                                                    $ 2.2 pF
xmtk1  tmr1  tmr1b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds tmr1 at vss, weaker than xmtp1
xmti1  tmr1b tmr1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtj1  tmr1b tmr1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2  tmr2  en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2  tmr2  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xctm2  tmr2  vss   sky130_fd_pr__cap_mim_m3_1 w=48 l=48                                                    $ 4.6 pF
xmtk2  tmr2  tmr2b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds tmr2 at vss, weaker than xmtp2
xmti2  tmr2b tmr2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtj2  tmr2b tmr2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bst = nor(enb, tmr1b)
xmsp1  spm   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsp2  bst   tmr1b spm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsn1  bst   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsn2  bst   tmr1b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsin  bstb  bst   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsip  bstb  bst   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* byp = nor(enb, bst, tmr2b)
xmbp1  bpm   enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmbp2  bpn   bst   bpm   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmbp3  byp   tmr2b bpn   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1     $ three in series
xmbn1  byp   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn2  byp   bst   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn3  byp   tmr2b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbin  bypb  byp   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbip  bypb  byp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------- reference
* ibias (10 uA) into a diode-connected group of four units. Its gate is
* the level, so the diode's drain must not follow vdd: a cascode gated by
* vdd moved the level by -2.5 mV/V through the diode's output conductance.
* The cascode is off until the amplifier has lifted vo, and the diode then
* has no current, so ibias rose to 1.8 V and the boost drove ngf there.
* xmrp closes the diode around the cascode while vo is low, and turns off
* once vo has risen. xmrq opens that path outside the boost window, where
* the operating point otherwise found a second state with vreg at 0.6 V.
* xmrs is always off and moves the level by less than 0.1 uV. Without it
* the operating point of the whole core still found a state with ibias near
* vdd, ngf at 0.26 V and VREG at 0.60 V (code 59, 3.5 mA, tt), so it stays.
xrr    sr    vss   vss  sky130_fd_pr__res_high_po w=1.309 l=100                                              $ 25 kohm, four units
xmrc   tr    ibias sr    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74          $ long for matching
xmro   ibias vo    tr    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ cascode from vo, which does not follow vdd
xmrs   vdd   vss   tr    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ steers the operating point, see above
xmrq   rq    bstb  ibias vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp   tr    vo    rq    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrd   ibias enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- gate filter
* About 3 Mohm and 25 pF, a 2 kHz pole. Every cell copies the reference
* current, so the noise of the reference diode and of the bias line would
* reach VREG in proportion to the code without it. ngf is also the level
* that the amplifier copies into fb, so it carries the only large filter
* capacitor on ibias, which the boost below charges at start-up.
xrg1   ibias rg1   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg2   rg1   rg2   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg3   rg2   rg3   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg4   rg3   rg4   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg5   rg4   rg5   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg6   rg5   rg6   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg7   rg6   rg7   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xrg8   rg7   ngf   vss  sky130_fd_pr__res_high_po w=0.35 l=400
xcg    ngf   vss   sky130_fd_pr__cap_mim_m3_1 w=112 l=112                                                  $ 25 pF
xmgn   ngf   byp   ibias vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ wide, ngf sits near 1 V
xmgp   ngf   bypb  ibias vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6     $ wide, xmgn is nearly off at ss; its drain junction leaks 120 pA at ss, 125 C, +0.37 mV on ngf
xmgd   ngf   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- boost
* While bst is high, ngf is cut from ibias and a follower with about
* 100 uA of tail, ten times the bias current, drives ngf to the diode's
* level, so the 25 pF charges in about 0.4 us instead of 10 us. Then byp
* shorts the filter resistor for 1 to 2 us, and the reference diode takes
* up what the follower's offset left. xrkd and xrko drop the same voltage
* in both halves, so the mirror and the pair see equal drain voltages and
* the follower's systematic offset stays within 1 mV at every corner.
* When bst falls the tail opens, the mirror gate and bo are pulled to vdd
* and a transmission gate cuts bo from ngf. With bo pulled to vss instead,
* 26 to 33 uA ran from the mirror through the pair, whose tail node then
* floats.
xmbt   tb    bst   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26       $ tail and switch, 70 to 120 uA
xmb1   bd    ibias tb    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7       $ wide, the pair needs little gate voltage
xmb2   bb    ngf   tb    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xrkd   bdd   bd    vss  sky130_fd_pr__res_high_po w=0.35 l=5.5                                               $ 6 kohm, the mirror's Vsg less the output's
xrko   bo    bb    vss  sky130_fd_pr__res_high_po w=0.35 l=5.5
xmbpd  bdd   bd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=68.6 ps=77.2   $ wide, 0.6 V of headroom at ss
xmbpo  bo    bd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=20.9 pd=68.6 ps=77.2
xmbsw  ngf   bstb  bo    vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ long for leakage, 34 pA at ss, 125 C, +0.10 mV on ngf
xmbsn  ngf   bst   bo    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ junction leaks 25 pA at ss, 125 C, -0.08 mV on ngf
xcbk   bst   ngf   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       $ 32 fF, cancels the pair's charge kick on ngf when bst falls
xmbpu  bd    bst   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ mirror off
xmbpv  bo    bst   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- bit drivers
* A high bit steers its group into fb, so vref rises with the code. The
* output switch takes the bit itself and the dump switch its inverse, so
* the output closes before the dump opens on a rising bit.
xmn5   n5    d5    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26       $ 25 fF of switch gates
xmp5   n5    d5    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn4   n4    d4    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4   n4    d4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn3   n3    d3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp3   n3    d3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn2   n2    d2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2   n2    d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn1   n1    d1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp1   n1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmn0   n0    d0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp0   n0    d0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmnth  nth   dith  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpth  nth   dith  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ---------------------------------------------------------------- unit array
* d5, 32 units
xr5    s5    vss   vss  sky130_fd_pr__res_high_po w=10.472 l=100                                              $ 3.1 kohm
xmc5   u5    ngf   s5    vss  sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32 ad=9.28 as=9.86 pd=41.3 ps=43.9         $ long for matching
xmk5   t5    vo    u5    vss  sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58              $ cascode from vo as xmro, 2 um a unit
xmo5   fb    d5    t5    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6     $ one finger, see the binning note
xmd5   vdd   n5    t5    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* d4, 16 units
xr4    s4    vss   vss  sky130_fd_pr__res_high_po w=5.236 l=100
xmc4   u4    ngf   s4    vss  sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=20.6 ps=23.2
xmk4   t4    vo    u4    vss  sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo4   fb    d4    t4    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmd4   vdd   n4    t4    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* d3, 8 units
xr3    s3    vss   vss  sky130_fd_pr__res_high_po w=2.618 l=100
xmc3   u3    ngf   s3    vss  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=10.3 ps=12.9
xmk3   t3    vo    u3    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3   fb    d3    t3    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3   vdd   n3    t3    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* d2, 4 units
xr2    s2    vss   vss  sky130_fd_pr__res_high_po w=1.309 l=100
xmc2   u2    ngf   s2    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
xmk2   t2    vo    u2    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2   fb    d2    t2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2   vdd   n2    t2    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* d1, 2 units
xr1    s1    vss   vss  sky130_fd_pr__res_high_po w=0.657 l=100
xmc1   u1    ngf   s1    vss  sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xmk1   t1    vo    u1    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1   fb    d1    t1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1   vdd   n1    t1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* d0, 1 unit
xr0    s0    vss   vss  sky130_fd_pr__res_high_po w=0.35 l=100                                                $ 100 kohm
xmc0   u0    ngf   s0    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk0   t0    vo    u0    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo0   fb    d0    t0    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd0   vdd   n0    t0    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dither unit
xrth   sth   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xmcth  uth   ngf   sth   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkth  tth   vo    uth   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoth  fb    dith  tth    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdth  vdd   nth   tth    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* spare unit, unbiased; it completes the 64 matched cells of the array
xrsp   ssp   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xmcsp  tsp   vss   ssp   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosp  fb    vss   tsp    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdsp  vdd   vdd   tsp    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- level amplifier
* Two stages, a pair with mirror load and a PMOS common source into the
* string, Miller compensated. The tail is twelve times a copy of four
* units, through a plain diode, because a degenerated copy of 48 units
* left no drain voltage under the pair at any corner. The pair's
* drains follow vdd, and their capacitance kicks ngf on a supply step,
* which the 2 kHz filter then holds for tens of microseconds. The pair is
* long rather than wide to halve that kick (0.13 mV on 50 mV).
xrab   sab   vss   vss  sky130_fd_pr__res_high_po w=1.309 l=100                                               $ four units, 10 uA
xmab   pab   ngf   sab   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
xmapd  pab   pab   vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmapm  nab   pab   vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmand  nab   nab   vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmat   tat   nab   vss   vss  sky130_fd_pr__nfet_01v8 w=96 l=2 nf=24 ad=13.9 as=14.5 pd=61.9 ps=64.5          $ 120 uA, for the pair's thermal noise
xma1   ao    ngf   tat   vss  sky130_fd_pr__nfet_01v8 w=144 l=4 nf=18 ad=20.9 as=22.0 pd=76 ps=80              $ 576 um2 for flicker
xma2   am    fb    tat   vss  sky130_fd_pr__nfet_01v8 w=144 l=4 nf=18 ad=20.9 as=22.0 pd=76 ps=80
xmam   am    am    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=19.7 pd=72 ps=76           $ 128 um2 for flicker
xmao   ao    am    vdd   vdd  sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.6 as=19.7 pd=72 ps=76
xmcs   vo    ao    vdd   vdd  sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=120 ad=139 as=140 pd=516 ps=521        $ 0.6 mA near the mirror's Vsg
xmaoff ao    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ string off while en is low
xrz    ao    az    vss  sky130_fd_pr__res_high_po w=2 l=1.5                                               $ 320 ohm nulling resistor
xcc    az    vo    sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                   $ 3.2 pF, 32 MHz and 73 degrees at tt

* ---------------------------------------------------------------- string
* ra and the five segments of rb are equal, so the gain (1.19) holds at
* every corner; the short sixth segment trims the level. 160 uA of DAC
* current in ra makes the 79 mV window at tt.
xra    vo    fb    vss  sky130_fd_pr__res_high_po w=4 l=4.8                                                   $ 494 ohm
xrb1   fb    rb1   vss  sky130_fd_pr__res_high_po w=4 l=4.8
xrb2   rb1   rb2   vss  sky130_fd_pr__res_high_po w=4 l=4.8
xrb3   rb2   rb3   vss  sky130_fd_pr__res_high_po w=4 l=4.8
xrb4   rb3   rb4   vss  sky130_fd_pr__res_high_po w=4 l=4.8
xrb5   rb4   rb5   vss  sky130_fd_pr__res_high_po w=4 l=4.8
xrb6   rb5   vss   vss  sky130_fd_pr__res_high_po w=4 l=1.05                                                  $ 190 ohm

* ---------------------------------------------------------------- RC filter
* First pole across ra, second through rf into vref. fb is held by the
* amplifier, so the two sections barely load each other. The amplifier's
* finite loop gain at 6 MHz still makes the pair complex, 6.2 MHz with a Q
* of 0.67 at tt.
xca    vo    fb    sky130_fd_pr__cap_mim_m3_1 w=144 l=144                                                  $ 41 pF
xrf    vo    vref  vss  sky130_fd_pr__res_high_po w=2 l=5.9                                                   $ 1 kohm
xcf    vref  vss   sky130_fd_pr__cap_mim_m3_1 w=90 l=90                                                    $ 16 pF, with the LDO's input

* ---------------------------------------------------------------- wiring
cwfb   fb    vss   5f   $ wire estimate
cwvo   vo    vss   5f   $ wire estimate
cwao   ao    vss   3f   $ wire estimate
cwpab  pab   vss   2f   $ wire estimate
cwnab  nab   vss   2f   $ wire estimate
cwvr   vref  vss   3f   $ wire estimate
cwib   ibias vss   3f   $ wire estimate
cwng   ngf   vss   5f   $ wire estimate
cwbo   bo    vss   5f   $ wire estimate
cwbd   bd    vss   3f   $ wire estimate
cwtb   tb    vss   3f   $ wire estimate
cwbs   bst   vss   3f   $ wire estimate
cwn5   n5    vss   5f   $ wire estimate
cwd5   d5    vss   5f   $ wire estimate
cwn4   n4    vss   3f   $ wire estimate
cwd4   d4    vss   3f   $ wire estimate
cwt5   t5    vss   32f  $ wire estimate
cwt4   t4    vss   16f  $ wire estimate
cwt3   t3    vss   8f   $ wire estimate
cwt2   t2    vss   4f   $ wire estimate
cwt1   t1    vss   2f   $ wire estimate
cwt0   t0    vss   1f   $ wire estimate
cwtth  tth   vss   1f   $ wire estimate
cwtr   tr    vss   4f   $ wire estimate
.ends dac
