* =============================================================================
* bias.sp  beta-multiplier bias with filtered outputs
* =============================================================================
.subckt bias en idtc ildo idac vdd vss

* ---------------------------------------------------------------- enable logic
* enb   inverted enable
* open  start-up window, low for about 4 us after en rises
xmeni  enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmepi  enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* start-up timer, a small copy of the core current charging a MIM cap,
* so the window stays open until the core has run for about 4 us
xmtm   dly  pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6      $ a sixteenth of the core, 0.6 uA
xcdel  dly  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                     $ 3.2 pF, 4 us at 1 uA
xmtr   dly  enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdni  dlyb dly  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, slow ramp at the input
xmdpi  dlyb dly  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* open = nand(en, dlyb)
xmnn1  open en   mid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn2  mid  dlyb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp1  open en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp2  open dlyb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoni  shut open vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmopi  shut open vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---------------------------------------------------------------- core
* nb  NMOS gate, pb  PMOS gate, 9.2 uA a branch at tt
* Every mirror is cascoded, which brings the supply sensitivity of the
* current from 13 %/V down to about 0.3 %/V. The NMOS cascode gate sits
* one resistor drop above nb in the diode branch. The PMOS cascode gate pc
* has its own diode branch, so xmnc2 keeps enough drain voltage at ss.
xmn1   nd1  nb   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit device
xmnc1  nb   nc   nd1  vss sky130_fd_pr__nfet_01v8 w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcn   nc   nb   vss  sky130_fd_pr__res_high_po w=0.35 l=23                                        $ 25 kohm, 0.23 V
xmn2   nd2  nb   ns   vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=2.90 pd=19.2 ps=24.0  $ four units, K = 4
xmnc2  pb   nc   nd2  vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.90 pd=19.2 ps=24.0
xrs    ns   vss  vss  sky130_fd_pr__res_high_po w=1 l=27.9                                     $ 9.6 kohm sets 9.2 uA
xmpcb  pc   pc   vdd  vdd sky130_fd_pr__pfet_01v8 w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ a fifth of xmp1, for its margin
xmncb  pc   nb   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit current
xmp1   pd1  pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6  $ long for mirror accuracy
xmpc1  pb   pc   pd1  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6
xmp2   pd2  pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6
xmpc2  nc   pc   pd2  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6

* ---------------------------------------------------------------- start-up
* sn sits high while the core is off, so xmst and xmstc pull pb and the
* cascode gate down; the core current through xmsd then holds sn low and
* the kick stops
xmsp   sn   enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, 1 to 2 uA
xmsd   sn   nb   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 uA beats the pull-up
xmsr   sn   enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmst   pb   sn   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmstc  pc   sn   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- power-down
xmdp   pb   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn   nb   enb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdd   pbd  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ long, at L = 0.15 its leakage held pbd 0.23 mV above pb at ss and 125 C
xmdt   pbt  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- gate filters
* About 640 kohm and 5 pF, a pole near 50 kHz. A transmission gate across
* each resistor conducts while open is low, so the filter does not delay
* start-up. The NMOS half carries it, because pb sits only about 0.7 V
* above vss, below a PMOS threshold.
xrfd1  pb   rd1  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrfd2  rd1  rd2  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrfd3  rd2  rd3  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrfd4  rd3  pbd  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xcfd   pbd  vdd  sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ to vdd, so supply steps cancel
xmbd   pbd  open pb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbdn  pbd  shut pb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xrft1  pb   rt1  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrft2  rt1  rt2  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrft3  rt2  rt3  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xrft4  rt3  pbt  vss  sky130_fd_pr__res_high_po w=0.35 l=160
xcft   pbt  vdd  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmbt   pbt  open pb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbtn  pbt  shut pb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- outputs
xmold  old  pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6  $ 1:1 with xmp1
xmoldc ildo pc   old  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6
xmodc  odc  pbd  vdd  vdd sky130_fd_pr__pfet_01v8 w=47 l=2 nf=10 ad=6.82 as=8.18 pd=50.4 ps=60.4  $ 1.18:1, so the DAC carries 157 uA at tt
xmodcc idac pc   odc  vdd sky130_fd_pr__pfet_01v8 w=47 l=1 nf=10 ad=6.82 as=8.18 pd=50.4 ps=60.4
xmotc  otc  pbt  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6
xmotcc idtc pc   otc  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=43 ps=51.6

* ---------------------------------------------------------------- wiring
cwnb   nb   vss  3f  $ wire estimate
cwpb   pb   vss  5f  $ wire estimate
cwpc   pc   vss  5f  $ wire estimate
cwnc   nc   vss  3f  $ wire estimate
cwpbd  pbd  vss  2f  $ wire estimate
cwpbt  pbt  vss  2f  $ wire estimate
cwop   open vss  2f  $ wire estimate
cwdc   idac vss  5f  $ wire estimate
cwtc   idtc vss  5f  $ wire estimate
cwld   ildo vss  5f  $ wire estimate
.ends bias
