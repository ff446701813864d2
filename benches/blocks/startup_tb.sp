startup_tb  bias, DAC and LDO start and wake with the sequencer's timing
* =============================================================================
* startup_tb.sp  start-up and wake of bias, DAC and LDO
* =============================================================================
.param mode=0 ring0=1 b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 bt=0

* ---------------------------------------------------------------- timing
* en_bias rises at tb and en_dac with en_ldo 128 reference cycles later.
* The ring draws after the cold wait. Standby drops en_ldo and the ring,
* and the ring at wake waits long enough for the LDO's own start to be read
* before its load arrives.
.param tb=1u      tdac={tb+2.56u}  tring={tdac+3.2u}
.param tstby={tdac+12u}  twake={tstby+2u}  tringw={twake+4u}  tstop={tringw+3u}
.param edge=150p
.csparam tring={tring} tstby={tstby} tringw={tringw} tstop={tstop}

* ---------------------------------------------------------------- supply
vsup   sup   0     {vdd}
rsup   sup   vdd   0.5

* ---------------------------------------------------------------- enables
* Each enable comes through 50 ohm into a kit buffer, as from the logic.
* mode = 1 holds every enable and the ring load on from time 0.
vbias  sbias 0     pwl(0 {mode*vdd} {tb} {mode*vdd} {tb+edge} {vdd})
vdac   sdac  0     pwl(0 {mode*vdd} {tdac} {mode*vdd} {tdac+edge} {vdd})
vldo   sldo  0     pwl(0 {mode*vdd} {tdac} {mode*vdd} {tdac+edge} {vdd}
+                      {tstby} {vdd} {tstby+edge} 0 {twake} 0 {twake+edge} {vdd})
rbias  sbias ibias 50
rdac   sdac  idac  50
rldo   sldo  ildo  50
xbbias ibias 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_1
xbdac  idac  0 0 vdd vdd en_dac  sky130_fd_sc_hd__buf_1
xbldo  ildo  0 0 vdd vdd en_ldo  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- code
vd5    s5    0     {b5*vdd}
vd4    s4    0     {b4*vdd}
vd3    s3    0     {b3*vdd}
vd2    s2    0     {b2*vdd}
vd1    s1    0     {b1*vdd}
vd0    s0    0     {b0*vdd}
vdt    st    0     {bt*vdd}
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
xbias  en_bias idtc ildo_b idac_b vdd 0 bias
xdac   d5 d4 d3 d2 d1 d0 dith en_dac idac_b vref vdd 0 dac
xldo   vref vreg en_ldo ildo_b vdd 0 ldo
xltc   idtc  idtc  0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ DTC bias diode
cwvr   vref  0     3f    $ wire estimate

* ---------------------------------------------------------------- ring load
* 480 ohm of the ring's mean current, drawn while ringon is high
vring  ringon 0    pwl(0 {mode*ring0} {tring} {mode*ring0} {tring+edge} 1
+                      {tstby} 1 {tstby+edge} 0 {tringw} 0 {tringw+edge} 1)
bload  vreg  0     i = v(ringon)*v(vreg)/480

.options method=trap

.control
set num_threads=1

* ---------------------------------------------------------------- levels
* every block on, code 0, 64 (63 and the dither unit), then 32 with and
* without the ring load
setplot const
let levels = vector(4)
let vref_free = 0
alterparam mode = 1
alterparam b5 = 0
reset
op
let const.levels[0] = v(vreg)
alterparam b5 = 1
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam bt = 1
reset
op
let const.levels[1] = v(vreg)
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam bt = 0
reset
op
let const.levels[2] = v(vreg)
alterparam ring0 = 0
reset
op
let const.levels[3] = v(vreg)
let const.vref_free = v(vref)
setplot const
let unit_mv = 1000*(levels[1] - levels[0])/64
let vreg_loaded = levels[2]
let vreg_free = levels[3]
print unit_mv vreg_loaded vreg_free

* ---------------------------------------------------------------- start and wake
alterparam mode = 0
alterparam ring0 = 1
reset
tran 10n $&tstop 0 10n
meas tran t_dac   when v(en_dac)=0.9 rise=1
meas tran t_wake  when v(en_ldo)=0.9 rise=2

* A figure is the time from the window's first edge to the last point
* outside half a unit. One equal to its window's length never settled.
* vref is read up to the ring's start, whose supply current kicks it.
let half = const.unit_mv/2000
let out_load = abs(v(vreg) - const.vreg_loaded) gt half
let out_free = abs(v(vreg) - const.vreg_free) gt half
let in_cold  = (time ge t_dac)*(time le tstby)
let in_free  = (time ge t_dac)*(time le tring)
let in_wfree = (time ge t_wake)*(time le tringw)
let in_wring = (time ge tringw)*(time le tstop)
let out_vref = abs(v(vref) - const.vref_free) gt half
let vref_settle_us = 1e6*(vecmax(out_vref*in_free*time) - t_dac)
let cold_settle_us = 1e6*(vecmax(out_load*in_cold*time) - t_dac)
let cold_free_settle_us = 1e6*(vecmax(out_free*in_free*time) - t_dac)
let ring_start_settle_us = 1e6*(vecmax(out_load*in_cold*(time ge tring)*time) - tring)
let wake_free_settle_us = 1e6*(vecmax(out_free*in_wfree*time) - t_wake)
let wake_ring_settle_us = 1e6*(vecmax(out_load*in_wring*time) - tringw)
print vref_settle_us cold_settle_us cold_free_settle_us ring_start_settle_us
print wake_free_settle_us wake_ring_settle_us

* level at the end of each loaded stretch against the operating point
let cold_from = tstby - 1e-6
let wake_from = tstop - 1e-6
meas tran vg_cold avg v(vreg) from=$&cold_from to=$&tstby
meas tran vg_wake avg v(vreg) from=$&wake_from to=$&tstop
let cold_end_error_mv = 1000*(vg_cold - const.vreg_loaded)
let wake_end_error_mv = 1000*(vg_wake - const.vreg_loaded)
print cold_end_error_mv wake_end_error_mv
.endc
.end
