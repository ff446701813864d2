* =============================================================================
* ldo.sp  PMOS-pass regulator for the ring supply
* =============================================================================
.subckt ldo vref vreg en ibias vdd vss

* ---------------------------------------------------------------- tail bias
* ibias (9.2 uA) into a diode, copied 16 times into the tail through a
* 40 kHz gate filter that keeps the bias core noise off the pair. en only
* switches the tail, so the filter stays charged across standby.
xmbd   ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ receives 9.2 uA

* start-up bypass of the tail filter
* At cold start ngt has charged through 365 kohm for only 2.6 us when en
* rises and is still 37 to 68 % low. xmgb shorts the filter for 2 to 3 us
* after every rising en. At wake ngt is already at the diode's level, so
* the short moves nothing. tmr is pulled to vss by xmtn and then held there
* by xmtk, so byp is low at DC with en high whatever the bias does.
xmeni  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmepi  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtp   tmr   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn   tmr   ibias vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ a fortieth of the diode, 0.5 uA
xmtk   tmr   tmrb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ weaker than xmtp, so en can still reset tmr
xctm   tmr   vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                       $ 0.8 pF, about 2.5 us at tt
xmtin  tmrb  tmr   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtip  tmrb  tmr   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp1  bpm   enb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbp2  byp   tmrb  bpm  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbn1  byp   enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn2  byp   tmrb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgb   ibias byp   ngt  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ NMOS alone, ngt sits at 0.85 V; 14 pA of junction leakage at ss, 125 C, 5 uV on ngt
cwtm   tmr   vss   2f   $ wire estimate
cwbp   byp   vss   2f   $ wire estimate

xrt1   ibias rt1   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xrt2   rt1   rt2   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xrt3   rt2   rt3   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xrt4   rt3   ngt   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xct    ngt   vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                         $ 10 pF
xmt    tsw   ngt   vss  vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=20.6 ps=23.2  $ 147 uA tail, for the pair's thermal noise
xmts   tail  en    tsw  vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* ---------------------------------------------------------------- folding bias
* Two unit copies of the tail diode (18 uA) set the PMOS gate pbl and the
* cascode gate pcas. pcas sits one resistor drop below pbl in the same
* branch, as in the bias core.
xmfb   pcas  ngt   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16      $ 18 uA
xrcb   pbl   pcas  vss  sky130_fd_pr__res_high_po w=0.35 l=12                                       $ 13 kohm, 0.24 V
xmpbc  pbl   pcas  pbs  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
xmpbd  pbs   pbl   pbr  vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
xrpb   vdd   pbr   vss  sky130_fd_pr__res_high_po w=0.35 l=10.3                                     $ 12 kohm, six times the source resistors
xmpoff pbl   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- error amplifier
* Folded cascode. pg swings from about 0.3 V to within 0.6 V of vdd
* whatever the input level, so the pass device gets its full gate drive
* at ss. The pair is large for flicker noise at 100 kHz; the PMOS sources
* are degenerated and the NMOS mirror is long, so their noise stays below
* the pair's.
xm1    f1    vref  tail vss sky130_fd_pr__nfet_01v8 w=288 l=2 nf=36 ad=41.8 as=43.0 pd=152 ps=157   $ 576 um2 for flicker
xm2    f2    vreg  tail vss sky130_fd_pr__nfet_01v8 w=288 l=2 nf=36 ad=41.8 as=43.0 pd=152 ps=157
xrs1   vdd   s1    vss  sky130_fd_pr__res_high_po w=2 l=3.9                                         $ 2 kohm, 0.27 V
xrs2   vdd   s2    vss  sky130_fd_pr__res_high_po w=2 l=3.9
xmps1  f1    pbl   s1   vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.9 as=15.1 pd=103 ps=111     $ 136 uA, six times xmpbd
xmps2  f2    pbl   s2   vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.9 as=15.1 pd=103 ps=111
xmpc1  pg    pcas  f1   vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.9 as=15.1 pd=103 ps=111
xmpc2  d1    pcas  f2   vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.9 as=15.1 pd=103 ps=111
xmn1   d1    d1    vss  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2       $ long, low gm
xmn2   pg    d1    vss  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* ---------------------------------------------------------------- compensation
* Miller capacitor from VREG to pg splits the poles, with a series
* resistor that moves the zero into the left half plane.
xrz    pg    pz    vss  sky130_fd_pr__res_high_po w=1 l=3                                        $ 1.35 kohm
xcc    pz    vreg  sky130_fd_pr__cap_mim_m3_1 w=72 l=72                                         $ 11 pF

* ---------------------------------------------------------------- pass device
xmp    vreg  pg    vdd  vdd sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117 pd=446 ps=452  $ 5 um fingers
xmoff  pg    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pass device off while en is low

* ---------------------------------------------------------------- minimum load
* The sink keeps the loop in regulation with the ring stopped. Without it
* the pass device's leakage lifted VREG 100 mV above vref at no load, and
* the ring's start then pulled it 270 mV below. At ff and 125 C the pass
* device carries a light load at 0.37 V of gate drive, so the sink is sized
* to hold its gate inside the folded cascode's swing.
xmbl   bls   ngt   vss  vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=48 ad=13.9 as=14.5 pd=110 ps=115   $ 440 uA at tt, pass gate at 1.26 V at ff, 125 C, 0.26 mA
xmbls  vreg  en    bls  vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2  $ sink keeps 0.24 V above saturation at ss, 125 C

* ---------------------------------------------------------------- decoupling
* 400 pF holds the ring's supply ripple
xco1   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco2   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco3   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco4   vreg  vss   sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* ---------------------------------------------------------------- wiring
cwpg   pg    vss   10f  $ wire estimate
cwf1   f1    vss   5f   $ wire estimate
cwf2   f2    vss   5f   $ wire estimate
cwd1   d1    vss   3f   $ wire estimate
cwpz   pz    vss   2f   $ wire estimate
cwtl   tail  vss   3f   $ wire estimate
cwng   ngt   vss   2f   $ wire estimate
cwvr   vreg  vss   20f  $ wire estimate
.ends ldo
