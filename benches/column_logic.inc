* column_logic: conversion control and CDS counter as compiled SystemVerilog under d_cosim,
* bridged to the analog nodes. Build the .vvp first (make logic); $ROOT is the project's root.
* Inputs are read against VSSD at half the supply; outputs that drive analog switches leave
* through a kit buffer on VDDD/VSSD, so their edges and drive are the cells', not the bridge's.

.subckt column_logic CLK RST_N START SLEEP_EN X8 CMP
+ AZ1 AZ1_B AZ2 AZ2_B RAMP_EN RAMP_RST X8_OUT SLEEP SLEEP_B TX DONE OVR
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ VDDD VSSD

* bridge delays set here: the XSPICE default is 1 ns
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* output delay about a flop's clock-to-output
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"] delay=300p

ain [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(START VSSD) %vd(SLEEP_EN VSSD) %vd(X8 VSSD) %vd(CMP VSSD)]
+ [clk_d rst_n_d start_d sleep_en_d x8_d cmp_d] logic_in

acosim [clk_d rst_n_d start_d sleep_en_d x8_d cmp_d]
+ [az1_d az1_b_d az2_d az2_b_d ramp_en_d ramp_rst_d x8_out_d sleep_d sleep_b_d tx_d done_d ovr_d
+ dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dout10_d dout11_d]
+ logic_vvp

* to the analog blocks: bridge, then a kit buffer (A VGND VNB VPB VPWR X)
aout [az1_d az1_b_d az2_d az2_b_d ramp_en_d ramp_rst_d x8_out_d sleep_d sleep_b_d tx_d]
+ [az1_a az1_b_a az2_a az2_b_a ramp_en_a ramp_rst_a x8_out_a sleep_a sleep_b_a tx_a] logic_out
xbuf_az1      az1_a      VSSD VSSD VDDD VDDD AZ1      sky130_fd_sc_hd__buf_2
xbuf_az1_b    az1_b_a    VSSD VSSD VDDD VDDD AZ1_B    sky130_fd_sc_hd__buf_2
xbuf_az2      az2_a      VSSD VSSD VDDD VDDD AZ2      sky130_fd_sc_hd__buf_2
xbuf_az2_b    az2_b_a    VSSD VSSD VDDD VDDD AZ2_B    sky130_fd_sc_hd__buf_2
xbuf_ramp_en  ramp_en_a  VSSD VSSD VDDD VDDD RAMP_EN  sky130_fd_sc_hd__buf_2
xbuf_ramp_rst ramp_rst_a VSSD VSSD VDDD VDDD RAMP_RST sky130_fd_sc_hd__buf_2
xbuf_x8       x8_out_a   VSSD VSSD VDDD VDDD X8_OUT   sky130_fd_sc_hd__buf_2
xbuf_sleep    sleep_a    VSSD VSSD VDDD VDDD SLEEP    sky130_fd_sc_hd__buf_2
xbuf_sleep_b  sleep_b_a  VSSD VSSD VDDD VDDD SLEEP_B  sky130_fd_sc_hd__buf_2
xbuf_tx       tx_a       VSSD VSSD VDDD VDDD TX       sky130_fd_sc_hd__buf_2

* read by the bench only
aread [done_d ovr_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d
+ dout9_d dout10_d dout11_d]
+ [DONE OVR DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11] logic_out
.ends column_logic
