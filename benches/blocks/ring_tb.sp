kazclk ring block testbench
* =============================================================================
* ring_tb.sp  ring frequency, gain, current and output edges
* =============================================================================

.param band=15 vreg=1.15

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* VREG is set directly, because this bench sweeps it. The 2 ohm source and
* the LDO's own four output MIMs stand in for the LDO output. The tuning bench
* drives the ring from the real DAC, filter and LDO.

vvdd    vdd   0     {vdd}
vvreg   vsrc  0     {vreg}
rvreg   vsrc  vreg  2
xco1    vreg  0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco2    vreg  0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco3    vreg  0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xco4    vreg  0     sky130_fd_pr__cap_mim_m3_1 w=224 l=224
cwvreg  vreg  0     20f    $ wire estimate

* -----------------------------------------------------------------------------
* Logic inputs through kit buffers
* -----------------------------------------------------------------------------

vb3     sb3   0     {vdd*(floor(band/8)-2*floor(band/16))}
vb2     sb2   0     {vdd*(floor(band/4)-2*floor(band/8))}
vb1     sb1   0     {vdd*(floor(band/2)-2*floor(band/4))}
vb0     sb0   0     {vdd*(band-2*floor(band/2))}
ven     sen   0     pulse(0 {vdd} 200p 150p 150p 1 2)
rb3     sb3   ib3   50
rb2     sb2   ib2   50
rb1     sb1   ib1   50
rb0     sb0   ib0   50
ren     sen   ien   50
xbb3    ib3   0 0 vdd vdd  b3  sky130_fd_sc_hd__buf_1
xbb2    ib2   0 0 vdd vdd  b2  sky130_fd_sc_hd__buf_1
xbb1    ib1   0 0 vdd vdd  b1  sky130_fd_sc_hd__buf_1
xbb0    ib0   0 0 vdd vdd  b0  sky130_fd_sc_hd__buf_1
xben    ien   0 0 vdd vdd  en  sky130_fd_sc_hd__buf_1

xbs1    0     0 0 vdd vdd  s1  sky130_fd_sc_hd__buf_1
xbs0    0     0 0 vdd vdd  s0  sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Ring and its loads
* -----------------------------------------------------------------------------
* ck drives the output buffer, at divide-by-1, and the six divider cells that
* sit on ck, taken from the divider netlist with their data inputs as in the
* middle of a count. With the whole divider, gmin and source stepping failed
* at every point and the transient fallback took about 100 CPU seconds a
* point.

.include $ROOT/circuits/div.sp

xring   vreg  b3 b2 b1 b0 en ck vdd 0  ring
xout    ck    s1 s0 clk_out vdd 0  outbuf
cload   clk_out  0  200f
xsync   0     ck  rsync  rsyncb  vdd 0  div_flop
xfired  0     ck  fired  firedb  vdd 0  div_flop
xheld   vdd   ck  held   heldb   vdd 0  div_flop
xfire   0     ck  fire   fireb   vdd 0  div_flop
xgate0  vdd   ck  run0   vdd 0   div_latch
xck0a   ck    run0  ck0b  vdd 0  div_nand
xck0b   ck0b  ck0   vdd 0  div_inv
cwck0   ck0   0  4f     $ wire estimate
cwck    ck    0  5f     $ wire estimate

.csparam vddc={vdd}

.control
option method=trap
save v(ck) v(vreg) i(vvreg)

let vlo    = 1.15
let vhi    = 1.35
let vmid   = 0.5*vddc
let v10    = 0.1*vddc
let v90    = 0.9*vddc
let flo    = vector(16)
let fhi    = vector(16)
let ilo    = vector(16)
let ihi    = vector(16)
let fest   = 0.9e9
let nostart = 0
let ratio  = 1.6
let tpoints = 0
let vt     = 0
let fcenter = 0
let fcheck = 0
let icenter = 0
let gain   = 0
let vring  = 0
let trs    = 0
let tfs    = 0
let dts    = 0
let ncycles = 10

* -----------------------------------------------------------------------------
* Band sweep at both ends of the VREG range
* -----------------------------------------------------------------------------
* Every point starts from en rising, so each is also a start-up check. The
* estimate from the previous band, 13 % down, sets 50 steps a cycle and 1 ns
* plus 10 cycles, and the frequency is taken over rising edges 4 to 8, after
* the start. A point that shows fewer than 8 rising edges is rerun twice as
* long. The range is wider than the DAC window, which moves with the corner.

let bnow = 15
while bnow >= 0
  let k = 0
  while k < 2
    if k = 0
      let v = vlo
      let fe = fest
    else
      let v = vhi
      let fe = fest*ratio
    end
    alterparam band = $&bnow
    alterparam vreg = $&v
    let t2 = -1
    let tries = 0
    while t2 < 0
      reset
      let tstep = 1/(50*fe)
      let tstop = 1e-9 + ncycles/fe
      tran $&tstep $&tstop 0 $&tstep
      let tpoints = tpoints + length(time)
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ck)=$&vmid rise=4 > /dev/null
      meas tran t2 when v(ck)=$&vmid rise=8 > /dev/null
      if t2 < 0
        destroy all
        let fe = fe/2
        let tries = tries + 1
        if tries > 3
          let nostart = nostart + 1
          break
        end
      end
    end
    let iv = 0
    meas tran iv avg i(vvreg) from=$&t1 to=$&t2 > /dev/null
    let f = 4/(t2-t1)
    if k = 0
      let flo[bnow] = f
      let ilo[bnow] = -iv
      let fest = f/1.13
    else
      let fhi[bnow] = f
      let ihi[bnow] = -iv
      let ratio = f/flo[bnow]
    end
    destroy all
    let k = k + 1
  end
  let bnow = bnow - 1
end

let b = 0
let ovmin = 1e3
while b < 16
  let fl = flo[b]/1e6
  let fh = fhi[b]/1e6
  let il = ilo[b]*1e3
  let ih = ihi[b]*1e3
  if b < 10
    echo f_b0{$&b}_lo_mhz = $&fl
    echo f_b0{$&b}_hi_mhz = $&fh
    echo i_b0{$&b}_lo_ma = $&il
    echo i_b0{$&b}_hi_ma = $&ih
  else
    echo f_b{$&b}_lo_mhz = $&fl
    echo f_b{$&b}_hi_mhz = $&fh
    echo i_b{$&b}_lo_ma = $&il
    echo i_b{$&b}_hi_ma = $&ih
  end
  if b < 15
    let span = min(fhi[b]-flo[b], fhi[b+1]-flo[b+1])
    let ov = 100*(fhi[b]-flo[b+1])/span
    if ov < ovmin
      let ovmin = ov
    end
  end
  let b = b + 1
end
let fmin = flo[0]/1e6
let fmax = fhi[15]/1e6
let step = 100*((flo[15]/flo[0])^(1/15) - 1)
let rangespan = 100*(mean(fhi/flo) - 1)
echo fmin_mhz = $&fmin
echo fmax_mhz = $&fmax
echo band_step_mean_pct = $&step
echo vreg_span_mean_pct = $&rangespan
echo band_overlap_min_pct = $&ovmin

* -----------------------------------------------------------------------------
* Lock points at 862.5 MHz and 900 MHz
* -----------------------------------------------------------------------------
* The band whose range centre (geometric) lies nearest the target is taken.
* Its two ends and one point at 1.25 V give the source VREG for the target by
* linear interpolation, and a point 5 mV above it gives the relative gain.
* vreg_ring is the mean at the ring, a few mV below the source.

compose targets values 862.5e6 900e6
let fgrid = vector(3)
let nostart_lock = 0
let n = 0
while n < 2
  let ft = targets[n]
  let bsel = 0
  let dbest = 1e3
  let b = 0
  while b < 16
    if flo[b] > 0
      let d = abs(ln(flo[b]*fhi[b]/(ft*ft)))
      if d < dbest
        let dbest = d
        let bsel = b
      end
    end
    let b = b + 1
  end
  let bnow = bsel
  let fgrid[0] = flo[bsel]
  let fgrid[2] = fhi[bsel]

  let k = 0
  while k < 3
    let ncycles = 10
    if k = 0
      let v = 1.25
      let fe = sqrt(flo[bsel]*fhi[bsel])
    end
    if k = 1
      let v = vt
      let fe = ft
      let ncycles = 12
    end
    if k = 2
      let v = vt + 5e-3
      let fe = ft
    end
    alterparam band = $&bnow
    alterparam vreg = $&v
    let t2 = -1
    let tries = 0
    while t2 < 0
      reset
      let tstep = 1/(50*fe)
      let tstop = 1e-9 + ncycles/fe
      tran $&tstep $&tstop 0 $&tstep
      let tpoints = tpoints + length(time)
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ck)=$&vmid rise=4 > /dev/null
      meas tran t2 when v(ck)=$&vmid rise=8 > /dev/null
      if t2 < 0
        destroy all
        let fe = fe/2
        let tries = tries + 1
        if tries > 3
          let nostart = nostart + 1
          break
        end
      end
    end
    let f = 4/(t2-t1)

    * source VREG for the target
    if k = 0
      let fgrid[1] = f
      let vt = 1.35
      if ft < f
        let vt = 1.15 + 0.1*(ft-fgrid[0])/(f-fgrid[0])
      else
        let vt = 1.25 + 0.1*(ft-f)/(fgrid[2]-f)
      end
    end

    * current, edges and duty cycle at the target
    if k = 1
      let fcenter = f
      let iv = 0
      meas tran iv avg i(vvreg) from=$&t1 to=$&t2 > /dev/null
      let icenter = -iv*1e3
      meas tran tup when v(ck)=$&vmid rise=10 > /dev/null
      meas tran tdown when v(ck)=$&vmid fall=1 td=$&tup > /dev/null
      let tedge = tup - 0.25/f
      meas tran trise trig v(ck) val=$&v10 rise=1 td=$&tedge targ v(ck) val=$&v90 rise=1 td=$&tedge > /dev/null
      let tedge = tdown - 0.25/f
      meas tran tfall trig v(ck) val=$&v90 fall=1 td=$&tedge targ v(ck) val=$&v10 fall=1 td=$&tedge > /dev/null
      meas tran vring avg v(vreg) from=$&t1 to=$&t2 > /dev/null
      let trs = trise*1e12
      let tfs = tfall*1e12
      let dts = 100*(tdown-tup)*f
    end
    if k = 2
      let gain = 100*(f-fcenter)/(fcenter*5)
    end
    destroy all
    let k = k + 1
  end

  let fcheck = fcenter/1e6
  if n = 0
    echo band_862 = $&bsel
    echo vreg_862 = $&vt
    echo vreg_ring_862 = $&vring
    echo f_862_mhz = $&fcheck
    echo i_vreg_862_ma = $&icenter
    echo gain_862_pct_mv = $&gain
    echo ck_rise_862_ps = $&trs
    echo ck_fall_862_ps = $&tfs
    echo ck_duty_862_pct = $&dts
  else
    echo band_900 = $&bsel
    echo vreg_900 = $&vt
    echo vreg_ring_900 = $&vring
    echo f_900_mhz = $&fcheck
    echo i_vreg_900_ma = $&icenter
    echo gain_900_pct_mv = $&gain
    echo ck_rise_900_ps = $&trs
    echo ck_fall_900_ps = $&tfs
    echo ck_duty_900_pct = $&dts
  end
  let n = n + 1
end
echo start_failures = $&nostart
echo time_points = $&tpoints
.endc
.end
