ldo_tb  LDO loop gain, dropout, noise, steps and ring load
* =============================================================================
* ldo_tb.sp  LDO loop gain, dropout, noise, steps and ring load
* =============================================================================
.param en0=1 rl=480 vrefdc=1.25 vstep=0 lstep=0 ringon=0 vddl={vdd}

* ---------------------------------------------------------------- supplies
* The regulator has its own source for the dropout sweep; the bias and the
* drivers sit on vdd.
vdd    vdd   0     {vdd}
vdl    vddl  0     {vddl}

* ---------------------------------------------------------------- enables
* the bias runs throughout; the regulator enable rises at 200 ns when en0 is 0
vebs   ebs   0     {vdd}
rebs   ebs   ebi   50
xbeb   ebi   0 0 vdd vdd enbias sky130_fd_sc_hd__buf_2
ven    ens   0     pwl(0 {en0*vdd} 200n {en0*vdd} 200.15n {vdd})
ren    ens   eni   50
xben   eni   0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- reference
* vref source through 50 ohm, stepped by vstep at 100 ns with a 1 ns edge
vrf    vrs   0     dc {vrefdc} ac 1 pwl(0 {vrefdc} 100n {vrefdc} 101n {vrefdc+vstep})
rrf    vrs   vref  50

* ---------------------------------------------------------------- devices
xbias  enbias idtc ildo idac vdd 0 bias
xldo   vref vreg en ildo vddl 0 ldo
xltc   idtc  idtc  0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldc   idac  idac  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- resistive load
* rl stands for the ring's mean current; an NMOS adds 2.5 mA at 400 ns
rload  vreg  0     {rl}
vls    lss   0     pwl(0 0 400n 0 401n {lstep*vdd})
rlsg   lss   lsg   50
xlsw   lsd   lsg   0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=43 ps=51
rlsd   vreg  lsd   470

* ---------------------------------------------------------------- ring load
* the ring itself in band 10, enabled at 1 ns when ringon is 1
vrg    rgs   0     pwl(0 0 1n 0 1.15n {ringon*vdd})
rrg    rgs   rgi   50
xbrg   rgi   0 0 vdd vdd ringen sky130_fd_sc_hd__buf_2
vbh    bhs   0     {vdd}
rbh    bhs   bhi   50
xbbh   bhi   0 0 vdd vdd bhi sky130_fd_sc_hd__buf_2
xring  vreg  bhi 0 bhi 0 ringen ck vdd 0 ring
cck    ck    0     25f   $ divider and output buffer inputs, estimate

.options method=trap rshunt=1e12

.control
set num_threads=1

* ---------------------------------------------------------------- operating point, 2.6 mA
op
let offset_mv = 1000*(v(vreg) - v(vref))
let i_quiescent_ua = 1e6*(-i(vdl) - v(vreg)/480)
print offset_mv i_quiescent_ua

* ---------------------------------------------------------------- loop gain
* The feedback is unity, so the loop gain is H/(1-H) with H = vreg/vref.
* Loads of 0.26, 2.6 and 10 mA.
setplot const
let pms = vector(3)
let ugbs = vector(3)
let a0s = vector(3)
compose loads values 4800 480 125
let k = 0
while k < 3
  let r = loads[k]
  alterparam rl = $&r
  reset
  ac dec 40 10k 1g
  let h = v(vreg)/v(vref)
  let a = h/(1-h)
  let amag = abs(a)
  let aph = 180/pi*cph(a)
  meas ac ugb when amag=1
  meas ac phase_ugb find aph when amag=1
  meas ac a0 find amag at=10k
  let const.pms[const.k] = 180 + phase_ugb
  let const.ugbs[const.k] = ugb/1e6
  let const.a0s[const.k] = 20*log10(a0)
  let const.k = const.k + 1
end
setplot const
let pm_light = pms[0]
let pm_ring = pms[1]
let pm_10ma = pms[2]
let pm_min = vecmin(pms)
let ugb_light_mhz = ugbs[0]
let ugb_ring_mhz = ugbs[1]
let ugb_10ma_mhz = ugbs[2]
let a0_db = vecmin(a0s)
print pm_light pm_ring pm_10ma pm_min ugb_light_mhz ugb_ring_mhz ugb_10ma_mhz a0_db

* ---------------------------------------------------------------- output noise, 2.6 mA
alterparam rl = 480
reset
noise v(vreg) vrf dec 20 100k 25meg
setplot previous
let vn_100k = onoise_spectrum[0]
let vn_1m   = onoise_spectrum[20]
let vn_10m  = onoise_spectrum[40]
let vn_max  = vecmax(onoise_spectrum)
print vn_100k vn_1m vn_10m vn_max

* ---------------------------------------------------------------- dropout, 10 mA at VREG 1.36 V
* vddl is lowered from 1.85 V in 8 mV steps. Dropout is vddl - VREG where
* the line slope dVREG/dvddl reaches 0.5, that is where the loop gain has
* fallen to about one. Deep in dropout each point converges slowly, so the
* sweep stops 20 mV above VREG.
alterparam rl = 136
alterparam vrefdc = 1.36
reset
dc vdl 1.85 1.38 -0.008
let line = deriv(v(vreg))
meas dc vdd_drop when line=0.5 cross=1
meas dc vreg_at_drop find v(vreg) when line=0.5 cross=1
meas dc vreg_10ma_171 find v(vreg) at=1.71
let dropout_mv = 1000*(vdd_drop - vreg_at_drop)
print dropout_mv vreg_10ma_171

* ---------------------------------------------------------------- steps
* 2.6 mA resistive; vref rises by 50 mV at 100 ns and 2.5 mA of load is
* added at 400 ns
alterparam rl = 480
alterparam vrefdc = 1.25
alterparam vstep = 0.05
alterparam lstep = 1
reset
tran 0.1n 700n 0 0.1n
meas tran vr_ini avg v(vreg) from=60n to=98n
meas tran vr_fin avg v(vreg) from=340n to=398n
let vr_err = abs(v(vreg) - vr_fin)/abs(vr_fin - vr_ini)
meas tran t_vset when vr_err=0.1 cross=last from=100n to=398n
let settle_vref_step_ns = 1e9*(t_vset - 100n)
meas tran vl_min min v(vreg) from=400n to=500n
meas tran vl_fin avg v(vreg) from=640n to=700n
let load_droop_mv = 1000*(vr_fin - vl_min)
let load_shift_mv = 1000*(vr_fin - vl_fin)
print settle_vref_step_ns load_droop_mv load_shift_mv

* ---------------------------------------------------------------- ring load
option klu
alterparam rl = 1e9
alterparam vstep = 0
alterparam lstep = 0
alterparam ringon = 1
reset
tran 20p 180n 0 20p
meas tran vreg_ring avg v(vreg) from=150n to=180n
meas tran ripple_pp pp v(vreg) from=150n to=180n
meas tran vreg_ring_min min v(vreg) from=2n to=180n
meas tran i_ring avg i(vdl) from=150n to=180n
* The frequency is timed over the whole periods between 150 and 180 ns,
* counted from the first, because band 10 runs near 500 MHz at ss and -40 C
* and a fixed count of 20 periods then overran the window.
meas tran t1 when v(ck)=0.9 rise=1 td=150n
meas tran t2 when v(ck)=0.9 rise=2 td=150n
meas tran tn when v(ck)=0.9 rise=last td=150n
let ring_periods = floor((tn-t1)/(t2-t1) + 0.5)
let f_ring_mhz = ring_periods/(tn-t1)/1e6
let ring_ripple_mv = 1000*ripple_pp
let ring_dip_mv = 1000*(vreg_ring - vreg_ring_min)
let i_ring_ma = -1000*i_ring
print vreg_ring ring_ripple_mv ring_dip_mv i_ring_ma ring_periods f_ring_mhz

* ---------------------------------------------------------------- enable
* regulator off until 200 ns with the 2.6 mA resistive load, then woken
option sparse
alterparam rl = 480
alterparam ringon = 0
alterparam en0 = 0
reset
tran 0.5n 1.2u 0 0.5n
meas tran vreg_off avg v(vreg) from=100n to=190n
meas tran t_en when v(en)=0.9 rise=1
meas tran vreg_on avg v(vreg) from=1.1u to=1.2u
let en_err = abs(v(vreg)/vreg_on - 1)
meas tran t_on when en_err=0.01 cross=last
let wake_1pct_ns = 1e9*(t_on - t_en)
print vreg_off wake_1pct_ns
.endc
.end
