* analog top for the join check of the loop logic
.subckt kazclk ref_in clk_out ref_clk bbpd_sign div_clk
+ div_p4 div_p3 div_p2 div_p1 div_p0 div_rst
+ dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_dith
+ band3 band2 band1 band0
+ en_bias en_ldo en_dac en_ring en_dtc out_s1 out_s0 vdd vss
xcore  ref_in ref_clk bbpd_sign div_clk
+      dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+      dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_dith
+      en_bias en_ldo en_dac en_dtc div_out vdd vss core
xring  en_ring band3 band2 band1 band0 ck vdd vss ring
xdiv   ck div_p4 div_p3 div_p2 div_p1 div_p0 div_rst div_out vdd vss div
xout   ck out_s1 out_s0 clk_out vdd vss outbuf
Cw_ck  ck vss 5f   $ wire estimate
.ends kazclk
