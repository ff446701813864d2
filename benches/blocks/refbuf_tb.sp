kazclk refbuf block testbench
* ============================================================================
* refbuf_tb.sp  reference buffer delay, edges and duty cycle
* ============================================================================

* supplies
* The buffer has its own source so that its current is measured alone.
Vdd     vdd     0  {vdd}
Vbuf    vbuf    0  {vdd}

* reference oscillator and pad
* Clipped 50 MHz oscillator with 1 ns edges, 50 ohm source and 2 pF of pad.
Vref    source  0  pulse(0 {vdd} 2n 1n 1n 9n 20n)
Rsource source  pad  50
Cpad    pad     0  2p

* device under test
Xdut    pad  ref  vbuf  0  refbuf
Cwref   ref  0  4f    $ wire estimate

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------

* clock input of the 50 MHz logic
Xlogic  ref  0  0  vdd  vdd  logic_clock  sky130_fd_sc_hd__clkbuf_4
Clogic  logic_clock  0  20f

* DTC at coarse 3 and fine 32, with its bias
* The bias filters take microseconds from a cold start, so the run starts
* from the operating point with the bias enabled. The unused bias outputs end
* in resistors that keep their mirrors saturated.
Xbias   high  ibias  ildo  idac  vdd  0  bias
Rldo    ildo  0  50k
Rdac    idac  0  50k
Xhigh   vdd  0  0  vdd  vdd  high  sky130_fd_sc_hd__buf_1
Xlow    0    0  0  vdd  vdd  low   sky130_fd_sc_hd__buf_1
Xdtc    ref  dtc_out  low high high  high low low low low low  high  ibias  vdd  0  dtc
Cwdtc   dtc_out  0  5f    $ wire estimate and detector clock

* ----------------------------------------------------------------------------
* trip point probe
* ----------------------------------------------------------------------------

* A second copy on a 36 mV/ns triangle gives the rising and falling trip
* points. Their split includes the buffer delay along the ramp, about 20 mV
* each way, and is not hysteresis.
Vslow   slow_source  0  pwl(0 0 50n {vdd} 100n 0)
Rslow   slow_source  slow  50
Cslow   slow    0  2p
Xprobe  slow  probe  vdd  0  refbuf
Cprobe  probe  0  25f

* A 10 ps step limit moved the delays by 0.5 ps and the edges by 1.4 ps
* against 2 ps, at a fifth of the time points.
.options method=trap
.tran 2p 102n 0 10p

.control
run

* edges and delay, third cycle onwards
let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran delay_rise  trig v(pad) val=$&half rise=3 targ v(ref) val=$&half rise=3 > /dev/null
meas tran delay_fall  trig v(pad) val=$&half fall=3 targ v(ref) val=$&half fall=3 > /dev/null
meas tran rise_time   trig v(ref) val=$&low  rise=3 targ v(ref) val=$&high rise=3 > /dev/null
meas tran fall_time   trig v(ref) val=$&high fall=3 targ v(ref) val=$&low  fall=3 > /dev/null
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
print delay_rise_ps delay_fall_ps rise_ps fall_ps

* duty cycle
meas tran edge_up     when v(ref)=half rise=3 > /dev/null
meas tran edge_down   when v(ref)=half fall=3 > /dev/null
meas tran edge_next   when v(ref)=half rise=4 > /dev/null
let duty_cycle_pct = 100*(edge_down - edge_up)/(edge_next - edge_up)
print duty_cycle_pct

* supply current over two cycles
meas tran supply_current avg i(Vbuf) from=60n to=100n > /dev/null
let supply_current_ua = -1e6*supply_current
print supply_current_ua

* input trip point
meas tran threshold_up    find v(slow) when v(probe)=$&half rise=1 > /dev/null
meas tran threshold_down  find v(slow) when v(probe)=$&half fall=1 > /dev/null
let trip_point_mv = 500*(threshold_up + threshold_down)
let trip_split_mv = 1000*(threshold_up - threshold_down)
print trip_point_mv trip_split_mv

let time_points = length(time)
print time_points
.endc
.end
