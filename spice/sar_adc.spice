* =============================================================================
* sar_adc.spice  --  Khusar converter top with cosimulated SAR logic
* =============================================================================
* The deck that includes this file supplies .param vdig and the d_cosim model
* sar_logic_cosim, built from rtl/sar_logic_cosim.sv.

.subckt sar_adc vinp vinn vrefp vrefn vdd vdig vshift vss clk rst_n start
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc

* -----------------------------------------------------------------------------
* Bridges at the logic supply
* -----------------------------------------------------------------------------
.model logic_in  adc_bridge in_low={vdig/2} in_high={vdig/2}
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2}

abridge_in [clk rst_n start dec] [clk_d rst_n_d start_d dec_d] logic_in

* -----------------------------------------------------------------------------
* SAR logic
* -----------------------------------------------------------------------------
alogic [clk_d rst_n_d start_d dec_d]
+ [smp_d cmp_clk_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d] sar_logic_cosim

abridge_out
+ [smp_d cmp_clk_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d]
+ [smp_a cmp_clk_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a
+  dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a
+  d7 d6 d5 d4 d3 d2 d1 d0 eoc] logic_out

* -----------------------------------------------------------------------------
* Buffers into the analog core
* -----------------------------------------------------------------------------
xbuf_smp  smp_a     vss vss vdig vdig smp     sky130_fd_sc_hd__buf_2
xbuf_cmp  cmp_clk_a vss vss vdig vdig cmp_clk sky130_fd_sc_hd__buf_2

xbuf_dp6  dp6_a     vss vss vdig vdig dp6     sky130_fd_sc_hd__buf_2
xbuf_dp5  dp5_a     vss vss vdig vdig dp5     sky130_fd_sc_hd__buf_2
xbuf_dp4  dp4_a     vss vss vdig vdig dp4     sky130_fd_sc_hd__buf_2
xbuf_dp3  dp3_a     vss vss vdig vdig dp3     sky130_fd_sc_hd__buf_2
xbuf_dp2  dp2_a     vss vss vdig vdig dp2     sky130_fd_sc_hd__buf_2
xbuf_dp1  dp1_a     vss vss vdig vdig dp1     sky130_fd_sc_hd__buf_2
xbuf_dp0  dp0_a     vss vss vdig vdig dp0     sky130_fd_sc_hd__buf_2

xbuf_dn6  dn6_a     vss vss vdig vdig dn6     sky130_fd_sc_hd__buf_2
xbuf_dn5  dn5_a     vss vss vdig vdig dn5     sky130_fd_sc_hd__buf_2
xbuf_dn4  dn4_a     vss vss vdig vdig dn4     sky130_fd_sc_hd__buf_2
xbuf_dn3  dn3_a     vss vss vdig vdig dn3     sky130_fd_sc_hd__buf_2
xbuf_dn2  dn2_a     vss vss vdig vdig dn2     sky130_fd_sc_hd__buf_2
xbuf_dn1  dn1_a     vss vss vdig vdig dn1     sky130_fd_sc_hd__buf_2
xbuf_dn0  dn0_a     vss vss vdig vdig dn0     sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Routing from the logic to the core
* -----------------------------------------------------------------------------
* Wire load estimates: about 100 um of met1 and met2 between the logic block
* and the array edge.
cw_smp  smp     vss 15f
cw_cmp  cmp_clk vss 15f
cw_dec  dec     vss 15f

cw_dp6  dp6     vss 15f
cw_dp5  dp5     vss 15f
cw_dp4  dp4     vss 15f
cw_dp3  dp3     vss 15f
cw_dp2  dp2     vss 15f
cw_dp1  dp1     vss 15f
cw_dp0  dp0     vss 15f

cw_dn6  dn6     vss 15f
cw_dn5  dn5     vss 15f
cw_dn4  dn4     vss 15f
cw_dn3  dn3     vss 15f
cw_dn2  dn2     vss 15f
cw_dn1  dn1     vss 15f
cw_dn0  dn0     vss 15f

* -----------------------------------------------------------------------------
* Analog core
* -----------------------------------------------------------------------------
xcore vinp vinn vrefp vrefn vdd vshift vss smp cmp_clk
+ dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec sar_core

.ends sar_adc
