dac_tb  DAC window, filter poles, VREG noise, settling and start
* =============================================================================
* dac_tb.sp  DAC window, filter poles, VREG noise, settling and start
* =============================================================================
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 bt=0
.param en0=1 stepth=0

* ---------------------------------------------------------------- supply
vdd    vdd   0     {vdd}

* ---------------------------------------------------------------- enables
* bias, DAC and LDO together; they rise at 1 us when en0 is 0
ven    ens   0     pwl(0 {en0*vdd} 1u {en0*vdd} 1.00015u {vdd})
ren    ens   eni   50
xben   eni   0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- code inputs
* DC levels through 50 ohm into kit buffers; the dither bit can step at
* 100 ns when stepth is 1
vd5    s5    0     {b5*vdd}
vd4    s4    0     {b4*vdd}
vd3    s3    0     {b3*vdd}
vd2    s2    0     {b2*vdd}
vd1    s1    0     {b1*vdd}
vd0    s0    0     {b0*vdd}
vdt    st    0     dc {bt*vdd} ac 1 pwl(0 {bt*vdd} 100n {bt*vdd} 100.15n {(bt+stepth)*vdd})
rs5    s5    i5    50
rs4    s4    i4    50
rs3    s3    i3    50
rs2    s2    i2    50
rs1    s1    i1    50
rs0    s0    i0    50
rst    st    it    50
xb5    i5    0 0 vdd vdd d5   sky130_fd_sc_hd__buf_2
xb4    i4    0 0 vdd vdd d4   sky130_fd_sc_hd__buf_2
xb3    i3    0 0 vdd vdd d3   sky130_fd_sc_hd__buf_2
xb2    i2    0 0 vdd vdd d2   sky130_fd_sc_hd__buf_2
xb1    i1    0 0 vdd vdd d1   sky130_fd_sc_hd__buf_2
xb0    i0    0 0 vdd vdd d0   sky130_fd_sc_hd__buf_2
xbt    it    0 0 vdd vdd dith sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- devices
xbias  en idtc ildo idac vdd 0 bias
xdac   d5 d4 d3 d2 d1 d0 dith en idac vref vdd 0 dac
xldo   vref vreg en ildo vdd 0 ldo
xltc   idtc  idtc  0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ DTC bias diode
cwvr   vref  0     3f    $ wire estimate

* ---------------------------------------------------------------- probe
* AC only, no DC: one unit's worth of test current into the DAC summing
* node, for the filter response
iprb   0     xdac.fb  dc 0 ac 2.5u

* ---------------------------------------------------------------- load
* 480 ohm draws the ring's mean current at 1.25 V. The ring itself is in the
* tuning bench, which also gives the span in frequency, because a ring in
* this deck makes each of the 65 operating points eight times slower.
rload  vreg  0     480

.options method=trap

.control
set num_threads=1

* ---------------------------------------------------------------- codes 0 to 64
* code 64 is 63 plus the dither unit
setplot const
let vrefs = vector(65)
let vregs = vector(65)
let code = 0
while code < 65
  let n = code
  let th = 0
  if code > 63
    let n = 63
    let th = 1
  end
  let v5 = floor(n/32)
  let v4 = floor(n/16) - 2*floor(n/32)
  let v3 = floor(n/8) - 2*floor(n/16)
  let v2 = floor(n/4) - 2*floor(n/8)
  let v1 = floor(n/2) - 2*floor(n/4)
  let v0 = n - 2*floor(n/2)
  alterparam b5 = $&v5
  alterparam b4 = $&v4
  alterparam b3 = $&v3
  alterparam b2 = $&v2
  alterparam b1 = $&v1
  alterparam b0 = $&v0
  alterparam bt = $&th
  reset
  op
  let const.vrefs[const.code] = v(vref)
  let const.vregs[const.code] = v(vreg)
  let const.code = const.code + 1
end
setplot const
let vref_c0  = vrefs[0]
let vref_c32 = vrefs[32]
let vref_c64 = vrefs[64]
let vreg_c0  = vregs[0]
let vreg_c32 = vregs[32]
let vreg_c64 = vregs[64]
let window_mv = 1000*(vref_c64 - vref_c0)
let unit_mv = window_mv/64
let dvref = vrefs[1,64] - vrefs[0,63]
let dnl_min = 1000*vecmin(dvref)/unit_mv - 1
let dnl_max = 1000*vecmax(dvref)/unit_mv - 1
print vref_c0 vref_c32 vref_c64 vreg_c0 vreg_c32 vreg_c64
print window_mv unit_mv dnl_min dnl_max

* ---------------------------------------------------------------- supply current at code 32
alterparam b5 = 1
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam bt = 0
reset
op
let i_analog_ua = 1e6*(-i(vdd) - v(vreg)/480)
print i_analog_ua

* ---------------------------------------------------------------- filter poles
* Transfer from the probe current to vref. For a second-order low-pass the
* -90 degree point is the pole frequency and the gain there is Q. Below
* Q = 0.5 the two real poles follow from them.
ac dec 50 100k 200meg
let h = v(vref)/2.5u
let hn = abs(h)/abs(h[0])
let ph = 180/pi*(cph(h) - cph(h[0]))
meas ac f90 when ph=-90
meas ac h90 find hn when ph=-90
meas ac f3db when hn=0.7071
let hg = v(vreg)/2.5u
let hgn = abs(hg)/abs(hg[0])
meas ac f3db_vreg when hgn=0.7071
let r_unit_ohm = abs(h[0])
let pole_f0_mhz = f90/1e6
let pole_q = h90
let f3db_mhz = f3db/1e6
let f3db_vreg_mhz = f3db_vreg/1e6
let i_dac_ua = 1000*const.window_mv/r_unit_ohm
print pole_f0_mhz pole_q f3db_mhz f3db_vreg_mhz r_unit_ohm i_dac_ua
if h90 < 0.5
  let psum = f90/h90
  let pole_lo_mhz = (psum - sqrt(psum*psum - 4*f90*f90))/2e6
  let pole_hi_mhz = (psum + sqrt(psum*psum - 4*f90*f90))/2e6
else
  let pole_lo_mhz = f90/1e6
  let pole_hi_mhz = f90/1e6
end
print pole_lo_mhz pole_hi_mhz

* ---------------------------------------------------------------- VREG noise
* Without KLU. The input named is the dither source; only the output
* density is used. Points run 20 a decade from 100 kHz, so index 20 is
* 1 MHz. Code 32 first, then code 0, where every cell feeds fb.
noise v(vreg) vdt dec 20 100k 25meg
setplot previous
let vn32_100k = onoise_spectrum[0]
let vn32_1m   = onoise_spectrum[20]
let vn32_10m  = onoise_spectrum[40]
let vn32_max  = vecmax(onoise_spectrum)
print vn32_100k vn32_1m vn32_10m vn32_max
alterparam b5 = 0
reset
noise v(vreg) vdt dec 20 100k 25meg
setplot previous
let vn0_100k = onoise_spectrum[0]
let vn0_1m   = onoise_spectrum[20]
let vn0_max  = vecmax(onoise_spectrum)
print vn0_100k vn0_1m vn0_max

* ---------------------------------------------------------------- dither step
* 32 to 32 plus dither, from the buffer edge to 10 % of the step
alterparam b5 = 1
alterparam stepth = 1
reset
tran 0.2n 400n 0 0.2n
meas tran t_edge when v(dith)=0.9 rise=1
meas tran vr_fin avg v(vref) from=350n to=400n
meas tran vr_ini avg v(vref) from=50n to=95n
let vr_err = abs(v(vref) - vr_fin)/abs(vr_fin - vr_ini)
meas tran t_set when vr_err=0.1 cross=last
let settle_dith_ns = 1e9*(t_set - t_edge)
let dith_step_mv = 1000*(vr_fin - vr_ini)
meas tran vg_fin avg v(vreg) from=350n to=400n
meas tran vg_ini avg v(vreg) from=50n to=95n
let vg_err = abs(v(vreg) - vg_fin)/abs(vg_fin - vg_ini)
meas tran tg_set when vg_err=0.1 cross=last
let settle_dith_vreg_ns = 1e9*(tg_set - t_edge)
print settle_dith_ns settle_dith_vreg_ns dith_step_mv

* ---------------------------------------------------------------- cold start
* bias, DAC and regulator enabled together at code 32; settling to half a
* unit of the final vref, counted from the enable edge
alterparam stepth = 0
alterparam en0 = 0
reset
tran 10n 40u 0 10n
meas tran t_en when v(en)=0.9 rise=1
meas tran vr_end avg v(vref) from=38u to=40u
let st_err = abs(v(vref) - vr_end)/(const.unit_mv/1000)
meas tran t_st when st_err=0.5 cross=last
let start_vref_us = 1e6*(t_st - t_en)
meas tran vg_end avg v(vreg) from=38u to=40u
let sg_err = abs(v(vreg) - vg_end)/(const.unit_mv/1000)
meas tran t_sg when sg_err=0.5 cross=last
let start_vreg_us = 1e6*(t_sg - t_en)
print start_vref_us start_vreg_us

.endc
.end
