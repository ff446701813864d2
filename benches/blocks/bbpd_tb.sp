kazclk bbpd block testbench
* ============================================================================
* bbpd_tb.sp  phase detector trip point, decision time and kickback
* ============================================================================

* ----------------------------------------------------------------------------
* stimulus timing
* ----------------------------------------------------------------------------

* Clock edges land near 5 ns + k * 20 ns. Offsets o1 to o6 place the divider
* edge of cycles 1 to 6 against them, and skew cancels most of the driver
* delays. The offsets are measured again at the detector pins. Cycle 0 keeps
* d low, after one early pulse that gives the d driver the same history in
* every cycle.
.param o1=-100p o2=-10p o3=-1p o4=1p o5=10p o6=100p
.param skew=-48p
.param ramp=100p
.param t1={25e-9+o1+skew}  t2={45e-9+o2+skew}  t3={65e-9+o3+skew}
.param t4={85e-9+o4+skew}  t5={105e-9+o5+skew} t6={125e-9+o6+skew}

* supplies
Vdd     vdd     0  {vdd}
Vpd     vpd     0  {vdd}

* ----------------------------------------------------------------------------
* clock and divider edge
* ----------------------------------------------------------------------------

* DTC output stand-in
Vclk    clk_source  0  pulse(0 {vdd} 4.95n {ramp} {ramp} 9.9n 20n)
Rclk    clk_source  clk_in  50
Xclk    clk_in  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2
Cwclk   clk     0  2f    $ wire estimate

* divider output stand-in
Vd      d_source  0  pwl(0 0  0.5n 0  0.6n {vdd}  2.5n {vdd}  2.6n 0
+         {t1} 0  {t1+ramp} {vdd}  {t1+10n} {vdd}  {t1+10n+ramp} 0
+         {t2} 0  {t2+ramp} {vdd}  {t2+10n} {vdd}  {t2+10n+ramp} 0
+         {t3} 0  {t3+ramp} {vdd}  {t3+10n} {vdd}  {t3+10n+ramp} 0
+         {t4} 0  {t4+ramp} {vdd}  {t4+10n} {vdd}  {t4+10n+ramp} 0
+         {t5} 0  {t5+ramp} {vdd}  {t5+10n} {vdd}  {t5+10n+ramp} 0
+         {t6} 0  {t6+ramp} {vdd}  {t6+10n} {vdd}  {t6+10n+ramp} 0)
Rd      d_source  d_in  50
Xd      d_in  0  0  vdd  vdd  d   sky130_fd_sc_hd__buf_2
Xdb     d     0  0  vdd  vdd  db  sky130_fd_sc_hd__inv_2
Xdc     d     0  0  vdd  vdd  dc  sky130_fd_sc_hd__clkbuf_2
Cwdiv   d     0  3f    $ wire estimate
Cwdc    dc    0  10f   $ wire estimate, route to the logic

* ----------------------------------------------------------------------------
* detector and load
* ----------------------------------------------------------------------------

Xdut    clk  d  db  q  vpd  0  bbpd
Xsign   q    0  0   vdd  vdd  sign  sky130_fd_sc_hd__buf_2
Cwsign  sign 0  10f    $ wire estimate, route to the logic

.options method=trap reltol=1e-4

.control
let points = 0

* ----------------------------------------------------------------------------
* trip point by bisection on cycle 1
* ----------------------------------------------------------------------------

* q is high for a divider edge ahead of the trip point. Eleven halvings of
* 240 ps leave 0.12 ps.
let early = -120e-12
let late  = 120e-12
let step  = 0
let trip_ps = 0
while step < 11
  let middle = (early + late)/2
  alterparam o1 = $&middle
  reset
  tran 1p 33n 0 2p
  let points = points + length(time)
  let half = 0.5*v(vdd)[0]
  meas tran q_level     find v(q) at=32n > /dev/null
  meas tran clk_edge    when v(clk)=half rise=2 > /dev/null
  meas tran d_edge      when v(d)=half rise=2 > /dev/null
  if q_level gt half
    let early = middle
  else
    let late = middle
  end
  let trip_ps = 1e12*(d_edge - clk_edge)
  destroy all
  let step = step + 1
end
print trip_ps

* A trip point at either end of the search is no trip point.
let trip_bounded = (early gt -119e-12) and (late lt 119e-12)
print trip_bounded

* ----------------------------------------------------------------------------
* 1 ps either side of the trip point
* ----------------------------------------------------------------------------

* The odd cycles lead the trip point by 1 ps and the even cycles lag it, so
* q must toggle in every cycle.
let trip = (early + late)/2
let before = trip - 1p
let after  = trip + 1p
alterparam o1 = $&before
alterparam o2 = $&after
alterparam o3 = $&before
alterparam o4 = $&after
alterparam o5 = $&before
alterparam o6 = $&after
reset
tran 1p 135n 0 2p
let points = points + length(time)
let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let split = abs(v(xdut.od) - v(xdut.ob))

let sign_errors  = 0
let decision_max = 0
let ready_max    = 0
let cycle = 1
while cycle < 7
  let edge = cycle + 1
  meas tran clk_edge    when v(clk)=half rise=$&edge > /dev/null
  let sample = clk_edge + 8n
  let window = clk_edge + 9n
  meas tran split_edge  when split=half rise=1 from=$&clk_edge to=$&window > /dev/null
  meas tran q_level     find v(q) at=$&sample > /dev/null
  meas tran q_edge      when v(q)=half cross=last from=$&clk_edge to=$&window > /dev/null
  let expected = cycle - 2*floor(cycle/2)
  let sign = q_level gt half
  if sign ne expected
    let sign_errors = sign_errors + 1
  end
  let decision = split_edge - clk_edge
  let ready = q_edge - clk_edge
  if decision gt decision_max
    let decision_max = decision
  end
  if ready gt ready_max
    let ready_max = ready
  end
  let cycle = cycle + 1
end
let decision_1ps_ns = 1e9*decision_max
let ready_1ps_ns = 1e9*ready_max
print sign_errors decision_1ps_ns ready_1ps_ns

* input edges and supply current
meas tran clk_rise  trig v(clk) val=$&low  rise=2 targ v(clk) val=$&high rise=2 > /dev/null
meas tran clk_fall  trig v(clk) val=$&high fall=2 targ v(clk) val=$&low  fall=2 > /dev/null
meas tran d_rise    trig v(d)   val=$&low  rise=2 targ v(d)   val=$&high rise=2 > /dev/null
meas tran supply_current avg i(Vpd) from=25n to=125n > /dev/null
let clk_rise_ps = 1e12*clk_rise
let clk_fall_ps = 1e12*clk_fall
let d_rise_ps = 1e12*d_rise
let supply_current_ua = -1e6*supply_current
print clk_rise_ps clk_fall_ps d_rise_ps supply_current_ua

* kickback on the divider outputs, cycle 0
meas tran d_peak      max v(d)  from=4.8n to=15.5n > /dev/null
meas tran d_dip       min v(d)  from=4.8n to=15.5n > /dev/null
meas tran db_dip      min v(db) from=4.8n to=15.5n > /dev/null
let kick_d_mv  = 1000*max(abs(d_peak), abs(d_dip))
let kick_db_mv = 1000*(v(vdd)[0] - db_dip)
print kick_d_mv kick_db_mv

let time_points = points
print time_points
.endc
.end
