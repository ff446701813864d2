div_tb divider periods, alternation and restart from two start states
* ============================================================================
* div_tb.sp  divider testbench, two fourth-cell start states
* ============================================================================

.include $ROOT/circuits/div.sp

.param fck   = 862.5e6
.param tck   = {1/fck}
.param na    = 17
.param nb    = 17
.param rst2a = 1e6
.param rst2b = 2e6
.param start = 1

* modulus bits of the two alternating values
.param a0 = {na - 2*floor(na/2)}
.param a1 = {floor(na/2) - 2*floor(na/4)}
.param a2 = {floor(na/4) - 2*floor(na/8)}
.param a3 = {floor(na/8) - 2*floor(na/16)}
.param a4 = {floor(na/16)}
.param b0 = {nb - 2*floor(nb/2)}
.param b1 = {floor(nb/2) - 2*floor(nb/4)}
.param b2 = {floor(nb/4) - 2*floor(nb/8)}
.param b3 = {floor(nb/8) - 2*floor(nb/16)}
.param b4 = {floor(nb/16)}

* The divider runs from power-up, is held from ring cycle 20 and restarts on
* ring edge 46. The first period divides by na, and every bit then changes
* half a period after each output edge, as the logic does in lock.
.param tswitch = {46*tck + 0.5*na*tck}
.param thold   = {na*tck - 0.1n}
.param tpair   = {(na + nb)*tck}

* ----------------------------------------------------------------------------
* start state of the fourth cell
* ----------------------------------------------------------------------------
* start = 1 is the state that stalled the chain before the fourth cell was
* forced: its out and swallow state high and mod3 low, with r4 high and mod2
* low while p4 is low, so no boundary can reload the register. start = 0 has
* every one of these nodes inverted. The operating point holds them and the
* transient releases them.
.ic v(xdiv.q3)={start*vdd}         v(xdiv.q1b3)={(1 - start)*vdd}
+   v(xdiv.xcell3.q2)={start*vdd}  v(xdiv.q2b3)={(1 - start)*vdd}
+   v(xdiv.mod3)={(1 - start)*vdd} v(xdiv.modb3)={start*vdd}
+   v(xdiv.r4)={start*vdd}         v(xdiv.r4b)={(1 - start)*vdd}
+   v(xdiv.mod2)={(1 - start)*vdd} v(xdiv.modb2)={start*vdd}

* ----------------------------------------------------------------------------
* supply and ring clock
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vck     cks    0      pulse(0 {vdd} 0 60p 60p {tck/2 - 60p} {tck})
Rck     cks    ckin   50

.subckt tb_inv a y vdd vss
XMp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tb_inv

Xck1    ckin   ckb    vdd 0  tb_inv
Xck2    ckb    ck     vdd 0  tb_inv
Cck     ck     0      4f

* ----------------------------------------------------------------------------
* logic inputs through kit buffers
* ----------------------------------------------------------------------------
Vp0     s0     0      pulse({a0*vdd} {b0*vdd} {tswitch} 100p 100p {thold} {tpair})
Vp1     s1     0      pulse({a1*vdd} {b1*vdd} {tswitch} 100p 100p {thold} {tpair})
Vp2     s2     0      pulse({a2*vdd} {b2*vdd} {tswitch} 100p 100p {thold} {tpair})
Vp3     s3     0      pulse({a3*vdd} {b3*vdd} {tswitch} 100p 100p {thold} {tpair})
Vp4     s4     0      pulse({a4*vdd} {b4*vdd} {tswitch} 100p 100p {thold} {tpair})
Vrst    sr     0      pwl(0 0 {20.3*tck} 0 {20.3*tck + 100p} {vdd}
+                         {45.5*tck} {vdd} {45.5*tck + 100p} 0
+                         {rst2a*tck} 0 {rst2a*tck + 100p} {vdd}
+                         {rst2b*tck} {vdd} {rst2b*tck + 100p} 0)

R0      s0     s0r    50
R1      s1     s1r    50
R2      s2     s2r    50
R3      s3     s3r    50
R4      s4     s4r    50
Rr      sr     srr    50
Xb0     s0r    0 0 vdd vdd p0  sky130_fd_sc_hd__buf_2
Xb1     s1r    0 0 vdd vdd p1  sky130_fd_sc_hd__buf_2
Xb2     s2r    0 0 vdd vdd p2  sky130_fd_sc_hd__buf_2
Xb3     s3r    0 0 vdd vdd p3  sky130_fd_sc_hd__buf_2
Xb4     s4r    0 0 vdd vdd p4  sky130_fd_sc_hd__buf_2
Xbr     srr    0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* divider, detector and edge-counter buffer load
* ----------------------------------------------------------------------------
Xdiv    ck p4 p3 p2 p1 p0 rst out vdd 0  div
Cdet    out    0      5f
Xdb     out    0 0 vdd vdd db  sky130_fd_sc_hd__inv_2
Cdb     db     0      5f
Xdc     out    0 0 vdd vdd dc  sky130_fd_sc_hd__clkbuf_2
Cdc     dc     0      10f    $ wire estimate, route to the logic

.options method=trap

.control
set num_threads=1
save v(ck) v(out)

* cases
* Both alternations that change or keep the fourth cell run from both start
* states, and their rows take the worse of the two.
set names  = ( const17 alt17_18 alt17_18 alt15_16 alt15_16 alt9_10 restart alt15_16_1g )
set states = ( 1 1 0 1 0 1 1 1 )
set twice  = ( 0 1 1 2 2 0 0 0 )
set ckvar  = ( 862.5e6 862.5e6 862.5e6 862.5e6 862.5e6 862.5e6 862.5e6 1e9 )
set navar  = ( 17 17 17 15 15 9 17 15 )
set nbvar  = ( 17 18 18 16 16 10 17 16 )
let nout = 8
let points_total = 0
let worst_alt17_18 = 0
let worst_alt15_16 = 0
let casenum = 0

foreach name $names
  let casenum = casenum + 1
  set state = $states[$&casenum]
  set fvar = $ckvar[$&casenum]
  set avar = $navar[$&casenum]
  set bvar = $nbvar[$&casenum]
  set pair = $twice[$&casenum]
  strcmp isrestart $name restart
  set label = $name
  if $pair > 0
    if $state = 1
      set label = "{$name}_high"
    else
      set label = "{$name}_low"
    end
  end
  let tper = 1/$fvar
  let stepsize = tper/50
  alterparam fck = $fvar
  alterparam na = $avar
  alterparam nb = $bvar
  alterparam start = $state
  if $isrestart = 0
    alterparam rst2a = 121.3
    alterparam rst2b = 161.5
  else
    alterparam rst2a = 1e6
    alterparam rst2b = 2e6
  end
  reset
  let tstop = (46 + (nout + 1)*($avar + $bvar)/2 + 2)*tper
  if $isrestart = 0
    let tstop = (162 + 3*17)*tper
  end
  tran $&stepsize $&tstop 0 $&stepsize

  * periods from the restart edge on
  * A period that never ends counts as wrong, so a stalled chain fails. Each
  * search starts half a ring cycle after the last edge, because a search
  * from the edge itself can find that edge again.
  meas tran trestart when v(ck)=0.9 rise=47
  let tprev = trestart
  let right = 0
  let first_cycles = 0
  let delay = 0
  let highmin = 1
  let lowmin = 1
  let k = 1
  let nexp = $avar
  let restart_cycles = -1
  let restart_wrong = 1
  while k <= nout
    let tnext = 0
    let tfrom = tprev + tper/2
    meas tran tnext when v(out)=0.9 rise=1 td=$&tfrom
    if tnext <= tprev
      break
    end
    let cycles = floor((tnext - tprev)/tper + 0.5)
    if $isrestart = 0
      if tnext > 161.5*tper
        let restart_cycles = floor((tnext - trestart)/tper + 0.5) - 116
        let restart_wrong = abs(restart_cycles - 17)
        break
      end
    end
    if cycles = nexp
      let right = right + 1
    end
    if k = 1
      let first_cycles = cycles
      let delay = tnext - trestart - $avar*tper
    end
    let tfall = 0
    meas tran tfall when v(out)=0.9 fall=1 td=$&tnext
    if tfall > tnext
      let high = tfall - tnext
      if high < highmin
        let highmin = high
      end
    end
    if k > 1
      let low = tnext - tlastfall
      if low < lowmin
        let lowmin = low
      end
    end
    let tlastfall = tfall
    if nexp = $avar
      let nexp = $bvar
    else
      let nexp = $avar
    end
    let tprev = tnext
    let k = k + 1
  end
  let periods = k - 1
  if $isrestart = 0
    let wrong = periods - right
  else
    let wrong = nout - right
  end

  * figures
  let npoints = length(time)
  let points_total = points_total + npoints
  let high_ns = highmin*1e9
  let low_ns = lowmin*1e9
  let delay_ps = delay*1e12
  echo "points_$label = $&npoints"
  echo "periods_$label = $&periods"
  echo "wrong_$label = $&wrong"
  echo "first_$label = $&first_cycles"
  echo "high_min_ns_$label = $&high_ns"
  echo "low_min_ns_$label = $&low_ns"
  echo "out_delay_ps_$label = $&delay_ps"
  if $isrestart = 0
    echo "restart_cycles = $&restart_cycles"
    echo "wrong_restart_edge = $&restart_wrong"
  end
  if $pair = 1
    if wrong > worst_alt17_18
      let worst_alt17_18 = wrong
    end
  end
  if $pair = 2
    if wrong > worst_alt15_16
      let worst_alt15_16 = wrong
    end
  end
  if casenum = 1
    meas tran trise trig v(out) val=0.18 rise=3 targ v(out) val=1.62 rise=3
    meas tran tfallt trig v(out) val=1.62 fall=3 targ v(out) val=0.18 fall=3
    let rise_ps = trise*1e12
    let fall_ps = tfallt*1e12
    echo "out_rise_ps = $&rise_ps"
    echo "out_fall_ps = $&fall_ps"
  end
end

* worst over the start states
echo "wrong_alt17_18 = $&worst_alt17_18"
echo "wrong_alt15_16 = $&worst_alt15_16"
echo "points_total = $&points_total"
.endc

.end
