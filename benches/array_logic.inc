* array_logic: the logic of eight columns (sequencer, counters, latches, token readout) as
* compiled SystemVerilog under d_cosim, bridged to the analog nodes. Build the .vvp first
* (make build/logic/array_logic.vvp); $ROOT is the project's root.
* Inputs are read against VSSD at half the supply; outputs that drive analog switches leave
* through a kit buffer on VDDD/VSSD, so their edges and drive are the cells', not the bridge's.

.subckt array_logic CLK RST_N START SLEEP_EN X8 CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7
+ AZ1 AZ1_B AZ2 AZ2_B RAMP_EN RAMP_RST X8_OUT SLEEP SLEEP_B TX DONE BUSY BUS_VALID BUS_OVR
+ BUS0 BUS1 BUS2 BUS3 BUS4 BUS5 BUS6 BUS7 BUS8 BUS9 BUS10 BUS11
+ VDDD VSSD

* bridge delays set here: the XSPICE default is 1 ns
.model array_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model array_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* output delay about a flop's clock-to-output
.model array_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/array_logic.vvp"] delay=300p

ain [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(START VSSD) %vd(SLEEP_EN VSSD) %vd(X8 VSSD)
+ %vd(CMP0 VSSD) %vd(CMP1 VSSD) %vd(CMP2 VSSD) %vd(CMP3 VSSD) %vd(CMP4 VSSD) %vd(CMP5 VSSD)
+ %vd(CMP6 VSSD) %vd(CMP7 VSSD)]
+ [clk_d rst_n_d start_d sleep_en_d x8_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d cmp7_d]
+ array_in

acosim [clk_d rst_n_d start_d sleep_en_d x8_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d cmp7_d]
+ [az1_d az1_b_d az2_d az2_b_d ramp_en_d ramp_rst_d x8_out_d sleep_d sleep_b_d tx_d done_d busy_d
+ bus_valid_d bus_ovr_d bus0_d bus1_d bus2_d bus3_d bus4_d bus5_d bus6_d bus7_d bus8_d bus9_d
+ bus10_d bus11_d]
+ array_vvp

* to the analog blocks: bridge, then a kit buffer (A VGND VNB VPB VPWR X)
aout [az1_d az1_b_d az2_d az2_b_d ramp_en_d ramp_rst_d x8_out_d sleep_d sleep_b_d tx_d]
+ [az1_a az1_b_a az2_a az2_b_a ramp_en_a ramp_rst_a x8_out_a sleep_a sleep_b_a tx_a] array_out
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
aread [done_d busy_d bus_valid_d bus_ovr_d bus0_d bus1_d bus2_d bus3_d bus4_d bus5_d bus6_d
+ bus7_d bus8_d bus9_d bus10_d bus11_d]
+ [DONE BUSY BUS_VALID BUS_OVR BUS0 BUS1 BUS2 BUS3 BUS4 BUS5 BUS6 BUS7 BUS8 BUS9 BUS10 BUS11]
+ array_out
.ends array_logic
