bias_tb  bias start-up, output currents and supply sensitivity
* =============================================================================
* bias_tb.sp  bias start-up, output currents and supply sensitivity
* =============================================================================
.param dv=0 en0=1

* ---------------------------------------------------------------- supplies
vdd    vdd   0     {vdd+dv}

* ---------------------------------------------------------------- enable
* asserted throughout when en0 is 1, else low for 1 us and then asserted
ven    ensrc 0     pwl(0 {en0*(vdd+dv)} 1u {en0*(vdd+dv)} 1.00015u {vdd+dv})
rven   ensrc enin  50
xben   enin  0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- device
xdut   en idtc ildo idac vdd 0 bias

* ---------------------------------------------------------------- loads
* Each output ends in the diode NMOS of its receiving block, idac in the
* DAC's reference group of four degenerated units. The 1 kohm sense
* resistors are read as node voltages because a source current under trap
* carries integration ripple larger than the 0.3 % settling band.
rmtc   idtc  ltc   1k
rmld   ildo  lld   1k
rmdc   idac  ldc   1k
xltc   ltc   ltc   0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlld   lld   lld   0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldc   ldc   ldc   lds 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
xrdc   lds   0     0 sky130_fd_pr__res_high_po w=1.309 l=100
cltc   ltc   0     20f
clld   lld   0     20f
cldc   ldc   0     20f

.options method=trap

.control
set num_threads=1

* ---------------------------------------------------------------- supply sensitivity
* operating points at vdd and vdd + 50 mV, in percent of current per volt
setplot const
let i0 = vector(3)
op
let const.i0[0] = (v(idtc) - v(ltc))*1e-3
let const.i0[1] = (v(ildo) - v(lld))*1e-3
let const.i0[2] = (v(idac) - v(ldc))*1e-3
alterparam dv = 0.05
reset
op
let psr_tc_pct_v = 100*((v(idtc) - v(ltc))*1e-3/const.i0[0] - 1)/0.05
let psr_ld_pct_v = 100*((v(ildo) - v(lld))*1e-3/const.i0[1] - 1)/0.05
let psr_dc_pct_v = 100*((v(idac) - v(ldc))*1e-3/const.i0[2] - 1)/0.05
print psr_tc_pct_v psr_ld_pct_v psr_dc_pct_v
alterparam dv = 0
alterparam en0 = 0
reset

* ---------------------------------------------------------------- start-up
tran 5n 25u 0 10n
let cur_tc = (v(idtc)-v(ltc))*1e-3
let cur_ld = (v(ildo)-v(lld))*1e-3
let cur_dc = (v(idac)-v(ldc))*1e-3

* off state
meas tran itc_off  avg cur_tc from=0.5u to=0.9u
meas tran ild_off  avg cur_ld from=0.5u to=0.9u
meas tran idc_off  avg cur_dc from=0.5u to=0.9u

* final currents and supply power
meas tran itc  avg cur_tc from=24u to=25u
meas tran ild  avg cur_ld from=24u to=25u
meas tran idc  avg cur_dc from=24u to=25u
meas tran isup avg i(vdd) from=24u to=25u
let psup = -i(vdd)*v(vdd)
meas tran power avg psup from=24u to=25u

* settling to 0.3 percent, from en rising at the buffer output
meas tran ten when v(en)=0.9 rise=1
let etc = abs(cur_tc/itc - 1)
let eld = abs(cur_ld/ild - 1)
let edc = abs(cur_dc/idc - 1)
meas tran ttc when etc=0.003 cross=last
meas tran tld when eld=0.003 cross=last
meas tran tdc when edc=0.003 cross=last
let settle_tc = ttc - ten
let settle_ld = tld - ten
let settle_dc = tdc - ten
print settle_tc settle_ld settle_dc
.endc
.end
