* test netlist for cuts of instance lines
.subckt chain in out vdd vss
XA1  mid  in   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15   $ first
XA2  mid  in   vss vss sky130_fd_pr__nfet_01v8 w=0.5
+    l=0.15
XCM  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XB1  out  mid  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XB2  out  mid  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1  far  out  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCF  far  vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwmid mid vss 2f  $ wire estimate
Cwfar far vss 1f  $ wire estimate
.ends chain
