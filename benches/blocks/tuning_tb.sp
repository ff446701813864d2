tuning_tb  supply pushing of the tuning path, band 10 at mid code
* =============================================================================
* tuning_tb.sp  supply pushing and headroom of bias, DAC, LDO and ring
* =============================================================================
* The tuning bench (kazclk/tuningbench.py) runs this deck as it stands, and
* takes its circuit up to the options, with the band sources replaced, for
* the sweep of every band at DAC codes 4 and 59.
.param dvs=0 dstep=0 tstep=135n band=10 code=32
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param vs0={vdd+dvs}

* ---------------------------------------------------------------- supply
* One source for every block, through 1 ohm, with 200 pF of MIM at the pin.
* dvs offsets the whole run, dstep steps it by 50 mV with a 1 ns edge at
* tstep.
vsup   vs    0     pwl(0 {vs0} {tstep} {vs0} {tstep+1n} {vs0+dstep})
rsup   vs    vdd   1
xcd1   vdd   0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xcd2   vdd   0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* ---------------------------------------------------------------- logic inputs
* Static levels through 50 ohm into kit buffers on the same vdd. Band 10
* holds 862.5 MHz (N.F = 17.25) within its DAC range at all three corners,
* and code 32 is mid-range. The ring enable rises at 50 ps, because a
* ring started from its operating point can sit at its metastable point.
vebs   ebs   0     {vs0}
vrgs   rgs   0     pwl(0 0 50p 0 200p {vs0})
vd5    s5    0     {b5*vs0}
vd4    s4    0     {b4*vs0}
vd3    s3    0     {b3*vs0}
vd2    s2    0     {b2*vs0}
vd1    s1    0     {b1*vs0}
vd0    s0    0     {b0*vs0}
vdt    st    0     0
vb3    sb3   0     {vs0*(floor(band/8)-2*floor(band/16))}
vb2    sb2   0     {vs0*(floor(band/4)-2*floor(band/8))}
vb1    sb1   0     {vs0*(floor(band/2)-2*floor(band/4))}
vb0    sb0   0     {vs0*(band-2*floor(band/2))}
rebs   ebs   iebs  50
rrgs   rgs   irgs  50
rd5    s5    i5    50
rd4    s4    i4    50
rd3    s3    i3    50
rd2    s2    i2    50
rd1    s1    i1    50
rd0    s0    i0    50
rdt    st    it    50
rb3    sb3   ib3   50
rb2    sb2   ib2   50
rb1    sb1   ib1   50
rb0    sb0   ib0   50
xbebs  iebs  0 0 vdd vdd en    sky130_fd_sc_hd__buf_1
xbrgs  irgs  0 0 vdd vdd ren   sky130_fd_sc_hd__buf_1
xbd5   i5    0 0 vdd vdd d5    sky130_fd_sc_hd__buf_2
xbd4   i4    0 0 vdd vdd d4    sky130_fd_sc_hd__buf_2
xbd3   i3    0 0 vdd vdd d3    sky130_fd_sc_hd__buf_2
xbd2   i2    0 0 vdd vdd d2    sky130_fd_sc_hd__buf_2
xbd1   i1    0 0 vdd vdd d1    sky130_fd_sc_hd__buf_2
xbd0   i0    0 0 vdd vdd d0    sky130_fd_sc_hd__buf_2
xbdt   it    0 0 vdd vdd dith  sky130_fd_sc_hd__buf_2
xbb3   ib3   0 0 vdd vdd bb3   sky130_fd_sc_hd__buf_1
xbb2   ib2   0 0 vdd vdd bb2   sky130_fd_sc_hd__buf_1
xbb1   ib1   0 0 vdd vdd bb1   sky130_fd_sc_hd__buf_1
xbb0   ib0   0 0 vdd vdd bb0   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- tuning path
xbias  en idtc ildo idac vdd 0 bias
xdac   d5 d4 d3 d2 d1 d0 dith en idac vref vdd 0 dac
xldo   vref vreg en ildo vdd 0 ldo
xring  vreg bb3 bb2 bb1 bb0 ren ck vdd 0 ring
xltc   idtc  idtc  0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ DTC bias diode
cwvr   vref  0     3f    $ wire estimate
cwck   ck    0     5f    $ wire estimate

* ---------------------------------------------------------------- ring load
* The divider's clock gate and first 2/3 cell, and the output buffer's
* first toggle stage, divide-by-1 select gate and first driver stage. The
* four retiming flops of the divider also take ck; their clock gates are
* the 8 fF. The whole divider as load would triple the run time.
.include $ROOT/circuits/div.sp
.include $ROOT/circuits/outbuf.sp
xgck   ck    vdd   ck0b  vdd 0 div_nand
xick   ck0b  ck0   vdd 0 div_inv
xcell0 ck0   vdd   0     mod0  q0  q1b0 q2b0 modb0 vdd 0 div23
cq0    q0    0     3f    $ second cell clock, estimate
cmod0  mod0  0     2f    $ wire estimate
cflop  ck    0     8f    $ retiming flop clock gates, estimate
xtog   ck    div2  vdd 0 outbuf_toggle
cdiv2  div2  0     6f    $ second toggle stage, estimate
xsel   ck    mux   vdd 0 vdd 0 outbuf_pass
xmpa   drva  mux   vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmna   drva  mux   0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cdrva  drva  0     12f   $ second driver stage, estimate

* KLU for the run time. With KLU alone the operating point failed at ff
* (nearly floating nodes at -40 C) and ngspice fell back on a pseudo-
* transient start that left the 2 kHz gate filter discharged; 1e12 ohm
* from every node to ground lets it converge and moves the level by 3 uV.
.options method=trap klu rshunt=1e12

.control
set num_threads=1
set keep = ( ck xring.a vreg vref vdd
+ @m.xldo.xmp.msky130_fd_pr__pfet_01v8[vds] @m.xldo.xmp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xldo.xmps1.msky130_fd_pr__pfet_01v8[vds] @m.xldo.xmps1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xldo.xmpc1.msky130_fd_pr__pfet_01v8[vds] @m.xldo.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xldo.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xldo.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xldo.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xldo.xm1.msky130_fd_pr__nfet_01v8[vdsat] )
save $keep
setplot const
let fw = vector(3)
let npts = vector(2)
let wv = vector(8)
let hs = vector(9)
let vr_hi = 0

* ---------------------------------------------------------------- schedule
* Each frequency is 10 ring periods, an even count because the divider load
* makes alternate periods differ by about 1 ps. Periods are timed at
* mid-swing of the first ring node, whose slow edges keep the crossing
* error below 5 ppm, where ck read up to 250 ppm apart between windows at
* ss. Each window length is its own trig-targ measure, because a measure
* keeps 7 digits, 1 ps at 1 us.
* Both runs start cold from their own operating point with the ring
* stopped, and each window starts 200 ns after the ring enable, within
* 10 ppm of the final frequency at every corner. A warm second run read
* 140 ppm high at ff. Both runs take one time step, so the integration
* error of the period cancels in the ratios. 23 ps is 50 points to a period
* up to 869 MHz.
let nper = 10
let tdc  = 200n
let tref = 200n
let tsup = tref + 15n
let tsim = 23p

* ---------------------------------------------------------------- headroom
* Drain voltage above saturation, at the operating point, of the current
* sources that set vref: the bias output to the DAC and its cascode, the
* amplifier's output device, tail and pair, and the DAC's reference diode,
* unit sinks and their cascodes. The model gives both values as magnitudes
* for PMOS.
op
let const.hs[0] = @m.xbias.xmodc.msky130_fd_pr__pfet_01v8[vds]  - @m.xbias.xmodc.msky130_fd_pr__pfet_01v8[vdsat]
let const.hs[1] = @m.xbias.xmodcc.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xmodcc.msky130_fd_pr__pfet_01v8[vdsat]
let const.hs[2] = @m.xdac.xmcs.msky130_fd_pr__pfet_01v8[vds]    - @m.xdac.xmcs.msky130_fd_pr__pfet_01v8[vdsat]
let const.hs[3] = @m.xdac.xmc5.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xmc5.msky130_fd_pr__nfet_01v8[vdsat]
let const.hs[4] = @m.xdac.xmc0.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xmc0.msky130_fd_pr__nfet_01v8[vdsat]
let const.hs[5] = @m.xdac.xmk5.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xmk5.msky130_fd_pr__nfet_01v8[vdsat]
let const.hs[6] = @m.xdac.xmat.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xmat.msky130_fd_pr__nfet_01v8[vdsat]
let const.hs[7] = @m.xdac.xma1.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xma1.msky130_fd_pr__nfet_01v8[vdsat]
let const.hs[8] = @m.xdac.xmrc.msky130_fd_pr__nfet_01v8[vds]    - @m.xdac.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
setplot const
let headroom_src_mv = 1000*vecmin(hs)

* ---------------------------------------------------------------- 50 mV above
* Operating point at vdd + 50 mV and the DC window. reset drops the save
* list, so it is given again after each one.
alterparam dvs = 0.05
reset
save $keep
op
let const.vr_hi = v(vreg)
setplot const
let thr = vr_hi/2
let tstop = tdc + 15n
tran $&tsim $&tstop 0 $&tsim
meas tran tw trig v(xring.a) val=$&thr rise=1 td=$&tdc targ v(xring.a) val=$&thr rise=11 td=$&tdc
let const.fw[0] = nper/tw
let const.npts[0] = length(time)
destroy all

* ---------------------------------------------------------------- step
* Operating point at vdd, the reference window, 50 mV up at tsup and 10
* periods from 1 us after the step
setplot const
let tstop = tsup + 1u + 15n
let tlate = tsup + 1u
alterparam dvs = 0
alterparam dstep = 0.05
alterparam tstep = $&tsup
reset
save $keep
tran $&tsim $&tstop 0 $&tsim
meas tran ta when v(xring.a)=$&thr rise=1 td=$&tref
meas tran tb when v(xring.a)=$&thr rise=11 td=$&tref
meas tran tc when v(xring.a)=$&thr rise=1 td=$&tlate
meas tran td when v(xring.a)=$&thr rise=11 td=$&tlate
meas tran tw trig v(xring.a) val=$&thr rise=1 td=$&tref targ v(xring.a) val=$&thr rise=11 td=$&tref
meas tran tx trig v(xring.a) val=$&thr rise=1 td=$&tlate targ v(xring.a) val=$&thr rise=11 td=$&tlate
let const.fw[1] = nper/tw
let const.fw[2] = nper/tx
let const.npts[1] = length(time)
meas tran vg_a avg v(vreg) from=ta to=tb
meas tran vr_a avg v(vref) from=ta to=tb
meas tran vd_a avg v(vdd) from=ta to=tb
meas tran vg_pp pp v(vreg) from=ta to=tb
meas tran vg_c avg v(vreg) from=tc to=td
let pmar = @m.xldo.xmp.msky130_fd_pr__pfet_01v8[vds] - @m.xldo.xmp.msky130_fd_pr__pfet_01v8[vdsat]
let am1 = @m.xldo.xmps1.msky130_fd_pr__pfet_01v8[vds] - @m.xldo.xmps1.msky130_fd_pr__pfet_01v8[vdsat]
let am2 = @m.xldo.xmpc1.msky130_fd_pr__pfet_01v8[vds] - @m.xldo.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
let am3 = @m.xldo.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xldo.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let am4 = @m.xldo.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xldo.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran pm_a avg pmar from=ta to=tb
meas tran am1_a avg am1 from=ta to=tb
meas tran am2_a avg am2 from=ta to=tb
meas tran am3_a avg am3 from=ta to=tb
meas tran am4_a avg am4 from=ta to=tb
let const.wv[0] = vg_a
let const.wv[1] = vr_a
let const.wv[2] = vd_a
let const.wv[3] = vg_pp
let const.wv[4] = vg_c
let const.wv[5] = pm_a
let const.wv[6] = min(min(am1_a, am2_a), min(am3_a, am4_a))

* ---------------------------------------------------------------- figures
setplot const
let f_mhz = fw[1]/1e6
let pushing_dc_ppm_mv = abs(fw[0]/fw[1] - 1)*1e6/50
let pushing_step_ppm_mv = abs(fw[2]/fw[1] - 1)*1e6/50
let pushing_ppm_mv = max(pushing_dc_ppm_mv, pushing_step_ppm_mv)
let vreg_v = wv[0]
let vref_v = wv[1]
let vdd_pin_v = wv[2]
let vreg_ripple_mv = 1000*wv[3]
let vreg_step_mv = 1000*(wv[4] - wv[0])
let headroom_pass_mv = 1000*wv[5]
let headroom_amp_mv = 1000*wv[6]
let points_dc = npts[0]
let points_step = npts[1]
let steps_cycle = 1/(vecmax(fw)*tsim)
print f_mhz vreg_v vref_v vdd_pin_v vreg_ripple_mv vreg_step_mv
print pushing_dc_ppm_mv pushing_step_ppm_mv pushing_ppm_mv
print headroom_src_mv headroom_pass_mv headroom_amp_mv
print points_dc points_step steps_cycle
.endc
.end
