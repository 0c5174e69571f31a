logic_sleep: counter and control of one column asleep with the clock running
* The column's logic holds no gate on its incoming clock: in sleep the synchroniser, bit 0 and the
* clock gates of the counter and of conv_ctrl still see every edge. This deck measures that power
* with CLK at 100 MHz, against the sleep bench's counter leakage with the clock stopped. Each block
* is the synthesised netlist on the kit's cells, on its own supply; the clock source's own power
* into each block's pin is counted.

.param vdd=1.8 vdd_pix=3.3
.include ../build/logic/column_counter.spice
.include ../build/logic/conv_ctrl.spice

Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vddc vddc_src 0 {vdd}
Rddc vddc_src vddc 2

Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Vclk_ctrl clk_ctrl_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk_ctrl clk_ctrl_src clk_ctrl 50

* asleep: control reset with SLEEP_EN high and no START; counter window closed, CMP low
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vdd})
Vhigh high 0 {vdd}
Vlow low 0 0
Xcounter clk rst_n low high low low q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 stopped vddd 0 column_counter
Xcontrol clk_ctrl rst_n low high low low c_dir c_en c_clr c_done c_ovr c_tx c_az1 c_az1_b
+ c_az2 c_az2_b c_ramp_en c_ramp_rst c_x8 c_sleep c_sleep_b vddc 0 conv_ctrl

Bp_counter meter_counter 0 v = -i(vddd) * v(vddd_src) - i(vclk) * v(clk_src)
Bp_control meter_control 0 v = -i(vddc) * v(vddc_src) - i(vclk_ctrl) * v(clk_ctrl_src)
.save v(meter_counter) v(meter_control) v(c_sleep)

.control
set num_threads=1
tran 50p 0.6u 0 0.1n
meas tran sleep_level find v(c_sleep) at=0.55u
meas tran p_counter avg v(meter_counter) from=0.1u to=0.6u
meas tran p_control avg v(meter_control) from=0.1u to=0.6u
let asleep = sleep_level > vdd / 2
if asleep
  let p_counter_clocked_uw = p_counter * 1e6
  let p_ctrl_clocked_uw = p_control * 1e6
  let p_logic_clocked_uw = p_counter_clocked_uw + p_ctrl_clocked_uw
  print p_counter_clocked_uw p_ctrl_clocked_uw p_logic_clocked_uw
else
  echo "logic_sleep: the control is not asleep at the end of the run"
end
.endc
.end
