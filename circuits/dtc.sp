* ============================================================================
* dtc.sp  digital-to-time converter for the reference edge
* ============================================================================

* ----------------------------------------------------------------------------
* transmission gate
* ----------------------------------------------------------------------------

.subckt dtc_tg a b gn gp vdd vss
XMN  a  gn  b  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ three in series per path
XMP  a  gp  b  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends dtc_tg

* ----------------------------------------------------------------------------
* current-starved delay stage
* ----------------------------------------------------------------------------

* Only the falling edge of the inner node is starved. It carries the rising
* reference edge, and the unstarved falling edge clears the chain quickly.
.subckt dtc_stage a y vbn vdd vss
XMP  s  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN  s  a    t    vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMS  t  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=1.0   ad=1.015  as=1.015  pd=7.58  ps=7.58   $ 3.5x mirror of the bias diode, sets the step
XC   s  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2                                                     $ MIM load tracks the fine bank
XRP  y  s    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XRN  y  s    vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Cws  s  vss  1f    $ wire estimate
.ends dtc_stage

* ----------------------------------------------------------------------------
* code latch, open during the register pulse
* ----------------------------------------------------------------------------

* The sample switch is a transmission gate, because an NMOS alone lifted a
* written high only to 0.85 V at ss and -40 C, and the bit stayed between
* levels until a later write completed it.
.subckt dtc_latch d p pb q qb vdd vss
XMS  n   p   d    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ the pulse lasts about a nanosecond
XMSP n   pb  d    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ added, passes the full high
XMK  n   qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.0   ad=0.122  as=0.122  pd=1.42  ps=1.42   $ weak, loses to the sample switch
XM1P qb  n   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XM1N qb  n   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ low trip point
XM2P q   qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94   $ drives the 16 um switch of bit 5
XM2N q   qb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Cwn  n   vss  0.5f  $ wire estimate
Cwq  q   vss  2f    $ wire estimate
Cwqb qb  vss  2f    $ wire estimate
.ends dtc_latch

* ----------------------------------------------------------------------------
* digital-to-time converter
* ----------------------------------------------------------------------------

.subckt dtc in out c2 c1 c0 f5 f4 f3 f2 f1 f0 en ibias vdd vss

* bias diode
* The starving devices need no hard pull-down when disabled, because the
* input gate already holds the chain still.
XMBS ibias en     vbn  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ opens the diode when disabled
XMBD vbn   vbn    vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=1.0   ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 10 uA, stages mirror 3.5x
XCB  vbn   vss    sky130_fd_pr__cap_mim_m3_1  w=10  l=10                                                      $ added, holds vbn as the stages fire, the first steps were up to 12 ps short at ss

* input gate
XIP1 ing   in     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XIP2 ing   en     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN1 ing   in     ini  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XIN2 ini   en     vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XIIP tap_in ing   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ sharp edge into the first stage
XIIN tap_in ing   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* coarse chain
Xs0  tap_in tap0  vbn  vdd  vss  dtc_stage
Xs1  tap0   tap1  vbn  vdd  vss  dtc_stage
Xs2  tap1   tap2  vbn  vdd  vss  dtc_stage
Xs3  tap2   tap3  vbn  vdd  vss  dtc_stage
Xs4  tap3   tap4  vbn  vdd  vss  dtc_stage
Xs5  tap4   tap5  vbn  vdd  vss  dtc_stage
Xs6  tap5   tap6  vbn  vdd  vss  dtc_stage
Xs7  tap6   tap7  vbn  vdd  vss  dtc_stage
Xs8  tap7   tap8  vbn  vdd  vss  dtc_stage   $ added, dummy that loads tap 7 as the others, its step was 20 to 30 ps short

* register pulse
* busy falls once the dummy tap after tap 7 and the fine node are both low,
* so the whole chain holds one level. The pulse then opens the latches for
* the delay of the long pull-up, which ends long before the code moves after
* the next rising edge. With a short tap selected the fine node falls before
* the dummy tap, with tap 7 selected after it, and neither the mux nor a
* switched unit may change before both are settled.
XKP1 busy  tb8    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ changed from tb7
XKP2 busy  outb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XKN1 busy  tb8    kn   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ changed from tb7, so tb7 carries the same load as the other taps
XKN2 kn    outb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XDP  late  busy   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2.0   ad=0.122  as=0.122  pd=1.42  ps=1.42   $ sets the pulse width
XDN  late  busy   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XPP1 pm    late   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ drives nine sample switches
XPP2 pulse busy   pm   vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XPN1 pulse late   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPN2 pulse busy   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XPBP pulseb pulse vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ added, drives the nine PMOS sample switches
XPBN pulseb pulse vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ added

* code register
Xr0  c0  pulse  pulseb  s0  sb0  vdd  vss  dtc_latch
Xr1  c1  pulse  pulseb  s1  sb1  vdd  vss  dtc_latch
Xr2  c2  pulse  pulseb  s2  sb2  vdd  vss  dtc_latch
Xr3  f0  pulse  pulseb  g0  gb0  vdd  vss  dtc_latch
Xr4  f1  pulse  pulseb  g1  gb1  vdd  vss  dtc_latch
Xr5  f2  pulse  pulseb  g2  gb2  vdd  vss  dtc_latch
Xr6  f3  pulse  pulseb  g3  gb3  vdd  vss  dtc_latch
Xr7  f4  pulse  pulseb  g4  gb4  vdd  vss  dtc_latch
Xr8  f5  pulse  pulseb  g5  gb5  vdd  vss  dtc_latch

* tap buffers
* Each tap sees one inverter gate whatever the code, so the stage delays do
* not depend on which mux branches are switched onto the taps.
XB0P tb0   tap0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives three gates and the fine driver
XB0N tb0   tap0   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB1P tb1   tap1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB1N tb1   tap1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB2P tb2   tap2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB2N tb2   tap2   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB3P tb3   tap3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB3N tb3   tap3   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB4P tb4   tap4   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB4N tb4   tap4   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB5P tb5   tap5   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB5N tb5   tap5   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB6P tb6   tap6   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB6N tb6   tap6   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB7P tb7   tap7   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB7N tb7   tap7   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XB8P tb8   tap8   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ added, the register pulse gate, formerly on tb7
XB8N tb8   tap8   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ added

* tap mux
* The buffered taps rest high, so the select lines change while every mux
* input holds the same level.
Xm0  tb0   m10  sb0  s0   vdd  vss  dtc_tg
Xm1  tb1   m10  s0   sb0  vdd  vss  dtc_tg
Xm2  tb2   m11  sb0  s0   vdd  vss  dtc_tg
Xm3  tb3   m11  s0   sb0  vdd  vss  dtc_tg
Xm4  tb4   m12  sb0  s0   vdd  vss  dtc_tg
Xm5  tb5   m12  s0   sb0  vdd  vss  dtc_tg
Xm6  tb6   m13  sb0  s0   vdd  vss  dtc_tg
Xm7  tb7   m13  s0   sb0  vdd  vss  dtc_tg
Xm8  m10   m20  sb1  s1   vdd  vss  dtc_tg
Xm9  m11   m20  s1   sb1  vdd  vss  dtc_tg
Xm10 m12   m21  sb1  s1   vdd  vss  dtc_tg
Xm11 m13   m21  s1   sb1  vdd  vss  dtc_tg
Xm12 m20   muxb sb2  s2   vdd  vss  dtc_tg
Xm13 m21   muxb s2   sb2  vdd  vss  dtc_tg

* fine driver
* The fine node rises on the reference edge and rests low, so a unit switched
* on while idle finds its floating plate already near ground and cannot kick
* the node.
XFP  fine  muxb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.0   l=0.15  ad=1.45   as=1.45   pd=10.58 ps=10.58  $ sets the fine LSB, span covers a step at ff
XFN  fine  muxb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ clears the bank before the code changes

* fine bank
* Every bit is built from whole 2 um by 2.6 um MIM units, so the binary
* ratios hold at every corner. Each bit has one switch sized with its unit
* count. With high resistors and fast devices the 2 um units spanned 616 ps
* against a coarse step of 665 ps. The longer unit, with the wider output
* inverter, adds about 15 % to the fine span.
XW0  b0    g0     vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ 26 ps against one unit, small off load
XW1  b1    g1     vss  vss  sky130_fd_pr__nfet_01v8  w=1.0   l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XW2  b2    g2     vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XW3  b3    g3     vss  vss  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XW4  b4    g4     vss  vss  sky130_fd_pr__nfet_01v8  w=8.0   l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58
XW5  b5    g5     vss  vss  sky130_fd_pr__nfet_01v8  w=16.0  l=0.15  ad=4.64   as=4.64   pd=32.58 ps=32.58

XC0   fine  b0  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6    $ lengthened from 2 um, as every unit below
XC1   fine  b1  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC2   fine  b1  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC3   fine  b2  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC4   fine  b2  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC5   fine  b2  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC6   fine  b2  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC7   fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC8   fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC9   fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC10  fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC11  fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC12  fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC13  fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC14  fine  b3  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC15  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC16  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC17  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC18  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC19  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC20  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC21  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC22  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC23  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC24  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC25  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC26  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC27  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC28  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC29  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC30  fine  b4  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC31  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC32  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC33  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC34  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC35  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC36  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC37  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC38  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC39  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC40  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC41  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC42  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC43  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC44  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC45  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC46  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC47  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC48  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC49  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC50  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC51  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC52  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC53  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC54  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC55  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC56  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC57  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC58  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC59  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC60  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC61  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6
XC62  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2.6

* fixed load
* Without it the low fine codes gave the output inverter a fast ramp, whose
* delay grows faster with the load than on the slow ramps of the high codes,
* and the fine curve bowed by 28 ps at tt. The fixed load puts every code on
* a slow ramp.
XCF   fine  vss  sky130_fd_pr__cap_mim_m3_1  w=8  l=16   $ added, fine bow 28 to 6 ps at tt and 40 to 8 ps at ss

* output driver
* The input gate already holds the fine node low while disabled, so the
* output needs no enable of its own.
XOP  outb  fine   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8.0   l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58  $ trip point on the slow fine edge, widened from 2 um, fine bow 10.3 to 4.7 ps at ss
XON  outb  fine   vss  vss  sky130_fd_pr__nfet_01v8  w=4.0   l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   $ widened from 1 um
XODP out   outb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.0   l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 60 ps edge into the detector clock
XODN out   outb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0   l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* wire loads
Cwvbn  vbn    vss  5f    $ wire estimate
Cwin   tap_in vss  1f    $ wire estimate
Cwt0   tap0   vss  2f    $ wire estimate
Cwt1   tap1   vss  2f    $ wire estimate
Cwt2   tap2   vss  2f    $ wire estimate
Cwt3   tap3   vss  2f    $ wire estimate
Cwt4   tap4   vss  2f    $ wire estimate
Cwt5   tap5   vss  2f    $ wire estimate
Cwt6   tap6   vss  2f    $ wire estimate
Cwt7   tap7   vss  2f    $ wire estimate
Cwt8   tap8   vss  2f    $ wire estimate, added
Cwtb8  tb8    vss  1f    $ wire estimate, moved from tb7
Cwm10  m10    vss  1f    $ wire estimate
Cwm11  m11    vss  1f    $ wire estimate
Cwm12  m12    vss  1f    $ wire estimate
Cwm13  m13    vss  1f    $ wire estimate
Cwm20  m20    vss  2f    $ wire estimate
Cwm21  m21    vss  2f    $ wire estimate
Cwmuxb muxb   vss  2f    $ wire estimate
Cwfine fine   vss  8f    $ wire estimate
Cwb0   b0     vss  0.5f  $ wire estimate
Cwb1   b1     vss  0.5f  $ wire estimate
Cwb2   b2     vss  1f    $ wire estimate
Cwb3   b3     vss  1f    $ wire estimate
Cwb4   b4     vss  2f    $ wire estimate
Cwb5   b5     vss  4f    $ wire estimate
Cwoutb outb   vss  2f    $ wire estimate
Cwbusy busy   vss  2f    $ wire estimate
Cwlate late   vss  1f    $ wire estimate
Cwpul  pulse  vss  5f    $ wire estimate
Cwpulb pulseb vss  5f    $ wire estimate, added
Cwout  out    vss  3f    $ wire estimate

.ends dtc
