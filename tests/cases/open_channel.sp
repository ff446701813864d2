* test netlist of a switch bank for device terminals
.subckt bank fine g vss
XC0  fine  b5  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XW5  b5    g   vss  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15
+    ad=4.64  as=4.64
XP1  fine  g   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15   $ keeper
.ends bank
xbank fine gate 0 bank
rload fine 0 1k
.control
xbank fine 0 0 nothing
.endc
