kazclk outbuf block testbench
* ============================================================================
* outbuf_tb.sp  post-divider ratios, output edges and power at 900 MHz
* ============================================================================

.param select1=0 select0=0
.param ramp=100p

* supplies
* The block has its own source so that its power is measured alone.
Vdd     vdd     0  {vdd}
Vout    vout    0  {vdd}

* ring clock after the level shifter, 900 MHz
Vck     ck_source  0  pulse(0 {vdd} 0.5n {ramp} {ramp} {0.5556e-9-ramp} 1.1111n)
Rck     ck_source  ck_in  50
Xck     ck_in  0  0  vdd  vdd  ck  sky130_fd_sc_hd__clkbuf_4
Cwck    ck     0  5f    $ wire estimate

* select bits from the logic
Vs1     s1_source  0  {select1*vdd}
Rs1     s1_source  s1_in  50
Xs1     s1_in  0  0  vdd  vdd  s1  sky130_fd_sc_hd__buf_1
Vs0     s0_source  0  {select0*vdd}
Rs0     s0_source  s0_in  50
Xs0     s0_in  0  0  vdd  vdd  s0  sky130_fd_sc_hd__buf_1

* device under test and the 200 fF output load
Xdut    ck  s1  s0  clk_out  vout  0  outbuf
Cload   clk_out  0  200f

.options method=trap

.control
let points = 0

* ----------------------------------------------------------------------------
* divide by 1: edges, duty cycle and power
* ----------------------------------------------------------------------------

tran 2p 40n 0 5p
let points = points + length(time)
let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran first  when v(clk_out)=half rise=10 > /dev/null
meas tran last   when v(clk_out)=half rise=28 > /dev/null
meas tran down   when v(clk_out)=half fall=1 td=$&first > /dev/null
meas tran rise_time  trig v(clk_out) val=$&low  rise=20 targ v(clk_out) val=$&high rise=20 > /dev/null
meas tran fall_time  trig v(clk_out) val=$&high fall=20 targ v(clk_out) val=$&low  fall=20 > /dev/null
meas tran delay      trig v(ck) val=$&half rise=20 targ v(clk_out) val=$&half fall=20 > /dev/null
meas tran ck_rise    trig v(ck) val=$&low  rise=20 targ v(ck) val=$&high rise=20 > /dev/null
meas tran supply_current avg i(Vout) from=$&first to=$&last > /dev/null
let frequency_1_mhz = 18e-6/(last - first)
let duty_cycle_1_pct = 100*(down - first)/((last - first)/18)
let power_1_mw = -1e3*supply_current*v(vdd)[0]
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
let delay_ps = 1e12*delay
let ck_rise_ps = 1e12*ck_rise
print frequency_1_mhz duty_cycle_1_pct power_1_mw
print rise_ps fall_ps delay_ps ck_rise_ps

* ----------------------------------------------------------------------------
* divide by 2, 4 and 8
* ----------------------------------------------------------------------------

alterparam select1=0
alterparam select0=1
reset
tran 2p 40n 0 5p
let points = points + length(time)
let half = 0.5*v(vdd)[0]
meas tran first  when v(clk_out)=half rise=4 > /dev/null
meas tran last   when v(clk_out)=half rise=16 > /dev/null
meas tran supply_current avg i(Vout) from=$&first to=$&last > /dev/null
let frequency_2_mhz = 12e-6/(last - first)
let power_2_mw = -1e3*supply_current*v(vdd)[0]
print frequency_2_mhz power_2_mw

alterparam select1=1
alterparam select0=0
reset
tran 2p 40n 0 5p
let points = points + length(time)
let half = 0.5*v(vdd)[0]
meas tran first  when v(clk_out)=half rise=2 > /dev/null
meas tran last   when v(clk_out)=half rise=8 > /dev/null
meas tran supply_current avg i(Vout) from=$&first to=$&last > /dev/null
let frequency_4_mhz = 6e-6/(last - first)
let power_4_mw = -1e3*supply_current*v(vdd)[0]
print frequency_4_mhz power_4_mw

alterparam select1=1
alterparam select0=1
reset
tran 2p 50n 0 5p
let points = points + length(time)
let half = 0.5*v(vdd)[0]
meas tran first  when v(clk_out)=half rise=2 > /dev/null
meas tran last   when v(clk_out)=half rise=5 > /dev/null
meas tran down   when v(clk_out)=half fall=1 td=$&first > /dev/null
meas tran supply_current avg i(Vout) from=$&first to=$&last > /dev/null
let frequency_8_mhz = 3e-6/(last - first)
let duty_cycle_8_pct = 100*(down - first)/((last - first)/3)
let power_8_mw = -1e3*supply_current*v(vdd)[0]
print frequency_8_mhz duty_cycle_8_pct power_8_mw
let time_points = points
print time_points
.endc
.end
