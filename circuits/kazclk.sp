* =============================================================================
* kazclk.sp  analog top of the clock generator
* =============================================================================
* Logic-side pins are 1.8 V CMOS. Every logic output reaches the analog
* blocks through a kit buffer, so no ideal source drives an analog input.
* The DAC bits take buf_2 for their wider switch load, the rest buf_1.
* ref_clk, bbpd_sign and div_clk leave through kit buffers, so that the
* logic's inputs and routes load neither the DTC's input nor the detector's.
*
* kazclk_core holds every block but the ring, the divider and the output
* buffer, so that the settling run can close the loop around a behavioural
* ring and divider on the same transistor blocks. dtc_out, dith and vref are
* ports only so that they keep their names at the top.

* =============================================================================
* Core: reference path, detector, tuning path
* =============================================================================

.subckt kazclk_core ref_in ref_clk bbpd_sign div_clk
+ dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_dith
+ en_bias en_ldo en_dac en_dtc
+ div_out vreg dtc_out dith vref vdd vss

* -----------------------------------------------------------------------------
* Reference path
* -----------------------------------------------------------------------------

xref      ref_in ref vdd vss refbuf
xrefclk   ref vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4
xdtc      ref dtc_out c2 c1 c0 f5 f4 f3 f2 f1 f0 dtc_on idtc vdd vss dtc
Cw_ref    ref      vss 4f    $ wire estimate
Cw_dtcout dtc_out  vss 2f    $ wire estimate

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------

xdivinv   div_out vss vss vdd vdd div_outb sky130_fd_sc_hd__inv_2
xpd       dtc_out div_out div_outb sign vdd vss bbpd
xsign     sign vss vss vdd vdd bbpd_sign sky130_fd_sc_hd__buf_2
xdivclk   div_out vss vss vdd vdd div_clk sky130_fd_sc_hd__clkbuf_2  $ edge counter's clock, 2.2 fF on div_out
Cw_divout div_out  vss 3f    $ wire estimate
Cw_sign   bbpd_sign vss 10f  $ wire estimate, route to the logic
Cw_divclk div_clk  vss 10f   $ wire estimate, route to the logic

* -----------------------------------------------------------------------------
* Bias, DAC, filter and LDO
* -----------------------------------------------------------------------------

xbias     bias_on idtc ildo idac vdd vss bias
xdac      d5 d4 d3 d2 d1 d0 dith dac_on idac vref vdd vss dac
xldo      vref vreg ldo_on ildo vdd vss ldo
Cw_vref   vref     vss 3f    $ wire estimate

* -----------------------------------------------------------------------------
* Logic-to-analog buffers
* -----------------------------------------------------------------------------

xbc2      dtc_c2   vss vss vdd vdd c2      sky130_fd_sc_hd__buf_1
xbc1      dtc_c1   vss vss vdd vdd c1      sky130_fd_sc_hd__buf_1
xbc0      dtc_c0   vss vss vdd vdd c0      sky130_fd_sc_hd__buf_1
xbf5      dtc_f5   vss vss vdd vdd f5      sky130_fd_sc_hd__buf_1
xbf4      dtc_f4   vss vss vdd vdd f4      sky130_fd_sc_hd__buf_1
xbf3      dtc_f3   vss vss vdd vdd f3      sky130_fd_sc_hd__buf_1
xbf2      dtc_f2   vss vss vdd vdd f2      sky130_fd_sc_hd__buf_1
xbf1      dtc_f1   vss vss vdd vdd f1      sky130_fd_sc_hd__buf_1
xbf0      dtc_f0   vss vss vdd vdd f0      sky130_fd_sc_hd__buf_1
xbd5      dac_d5   vss vss vdd vdd d5      sky130_fd_sc_hd__buf_2
xbd4      dac_d4   vss vss vdd vdd d4      sky130_fd_sc_hd__buf_2
xbd3      dac_d3   vss vss vdd vdd d3      sky130_fd_sc_hd__buf_2
xbd2      dac_d2   vss vss vdd vdd d2      sky130_fd_sc_hd__buf_2
xbd1      dac_d1   vss vss vdd vdd d1      sky130_fd_sc_hd__buf_2
xbd0      dac_d0   vss vss vdd vdd d0      sky130_fd_sc_hd__buf_2
xbdith    dac_dith vss vss vdd vdd dith    sky130_fd_sc_hd__buf_2
xbebias   en_bias  vss vss vdd vdd bias_on sky130_fd_sc_hd__buf_1
xbeldo    en_ldo   vss vss vdd vdd ldo_on  sky130_fd_sc_hd__buf_1
xbedac    en_dac   vss vss vdd vdd dac_on  sky130_fd_sc_hd__buf_1
xbedtc    en_dtc   vss vss vdd vdd dtc_on  sky130_fd_sc_hd__buf_1

.ends kazclk_core

* =============================================================================
* Top
* =============================================================================

.subckt kazclk ref_in clk_out ref_clk bbpd_sign div_clk
+ div_p4 div_p3 div_p2 div_p1 div_p0 div_rst
+ dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_dith
+ band3 band2 band1 band0
+ en_bias en_ldo en_dac en_ring en_dtc out_s1 out_s0 vdd vss

xcore     ref_in ref_clk bbpd_sign div_clk
+         dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+         dac_d5 dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_dith
+         en_bias en_ldo en_dac en_dtc
+         div_out vreg dtc_out dith vref vdd vss kazclk_core

* -----------------------------------------------------------------------------
* Ring, divider and output
* -----------------------------------------------------------------------------

xring     vreg b3 b2 b1 b0 ring_on ck vdd vss ring
xdiv      ck p4 p3 p2 p1 p0 restart div_out vdd vss div
xout      ck s1 s0 clk_out vdd vss outbuf
Cw_ck     ck       vss 5f    $ wire estimate, ring to divider and output buffer

* -----------------------------------------------------------------------------
* Logic-to-analog buffers
* -----------------------------------------------------------------------------

xbp4      div_p4   vss vss vdd vdd p4      sky130_fd_sc_hd__buf_1
xbp3      div_p3   vss vss vdd vdd p3      sky130_fd_sc_hd__buf_1
xbp2      div_p2   vss vss vdd vdd p2      sky130_fd_sc_hd__buf_1
xbp1      div_p1   vss vss vdd vdd p1      sky130_fd_sc_hd__buf_1
xbp0      div_p0   vss vss vdd vdd p0      sky130_fd_sc_hd__buf_1
xbrst     div_rst  vss vss vdd vdd restart sky130_fd_sc_hd__buf_1
xbb3      band3    vss vss vdd vdd b3      sky130_fd_sc_hd__buf_1
xbb2      band2    vss vss vdd vdd b2      sky130_fd_sc_hd__buf_1
xbb1      band1    vss vss vdd vdd b1      sky130_fd_sc_hd__buf_1
xbb0      band0    vss vss vdd vdd b0      sky130_fd_sc_hd__buf_1
xbering   en_ring  vss vss vdd vdd ring_on sky130_fd_sc_hd__buf_1
xbs1      out_s1   vss vss vdd vdd s1      sky130_fd_sc_hd__buf_1
xbs0      out_s0   vss vss vdd vdd s0      sky130_fd_sc_hd__buf_1

.ends kazclk
