* analog top for the supply split of the power bench
.subckt core ref out vref vreg vdd vss
xref   ref  r    vdd vss refbuf
xbuf   r    vss  vss vdd vdd out sky130_fd_sc_hd__buf_1
xldo   vref vreg en  ib  vdd vss ldo
Cw_r   r    vss  2f   $ wire estimate
.ends core

.subckt top ref clk vdd vss
xcore  ref  out  vref vreg
+      vdd  vss  core
xring  vreg b    en   ck   vdd  vss ring
xout   ck   s    clk  vdd  vss  outbuf
Cw_ck  ck   vss  5f   $ wire estimate
.ends top
