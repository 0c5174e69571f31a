power: column power while counting, with the conversion control printed apart
* The column is awake in x8 mode with the ramp source running into its reset switch, so the
* whole source current flows, and the comparator is held in auto-zero, which draws its bias
* currents and the output stage's crowbar current, at least what it draws in a window. The counter
* (synthesised netlist on the kit's cells) counts up at 100 MHz through the averaging window, so
* its low bits toggle and its gated groups fire on their carries. The conversion control runs one
* conversion on its own supply. Power is averaged over 50 clock cycles.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include ../build/logic/column_counter.spice
.include ../build/logic/conv_ctrl.spice
.include bench_bias.inc

* supplies, each through its source resistance
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vddc vddc_src 0 {vdd}
Rddc vddc_src vddc 2
Vbias vddb 0 {vdd}

* bias mirrors, with meters on the pins
Xbias ib_cmp_b ib_ramp_b vddb 0 bench_bias icmp=1u iramp=8u
Vm_cmp ib_cmp_b ib_cmp 0
Vm_ramp ib_ramp ib_ramp_b 0

* awake, x8, source into the reset switch, comparator in auto-zero, through a cell's drive
Vhigh high_src 0 {vdd}
Rsleep_b high_src sleep_b 200
Raz1 high_src az1 200
Raz2 high_src az2 200
Rramp_en high_src ramp_en 200
Rramp_rst high_src ramp_rst 200
Rx8 high_src x8 200
Vlow low_src 0 0
Rsleep low_src sleep 200
Raz1_b low_src az1_b 200
Raz2_b low_src az2_b 200
Vpix pix_src 0 1.5
Rpix pix_src pix 10k
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8 ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* 100 MHz clock into the counter's pins, and a copy into the control's
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Vclk_ctrl clk_ctrl_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk_ctrl clk_ctrl_src clk_ctrl 50

* counter counting up from reset, comparator input held low so it never stops
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {vdd})
Vcount_high count_high 0 {vdd}
Vcount_low count_low 0 0
Xcounter clk rst_n count_low count_high count_high count_low q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 stopped
+ vddd 0 column_counter

* conversion control: one x8 conversion from START
Vstart start 0 pwl(0 0 12n 0 12.2n {vdd} 22n {vdd} 22.2n 0)
Xcontrol clk_ctrl rst_n start count_low count_high count_low c_dir c_en c_clr c_done c_ovr c_tx c_az1 c_az1_b
+ c_az2 c_az2_b c_ramp_en c_ramp_rst c_x8 c_sleep c_sleep_b vddc 0 conv_ctrl

* power meters: the supplies and the clock sources, and the comparator's bias pin
Bp_analog meter_analog 0 v = -i(vdda) * v(vdda_src)
Bp_counter meter_counter 0 v = -i(vddd) * v(vddd_src) - i(vclk) * v(clk_src)
Bp_bias meter_bias 0 v = i(vm_cmp) * v(vddb)
Bp_control meter_control 0 v = -i(vddc) * v(vddc_src) - i(vclk_ctrl) * v(clk_ctrl_src)

.save v(meter_analog) v(meter_counter) v(meter_bias) v(meter_control) v(q0) v(q4)

.control
set num_threads=1
tran 50p 0.6u 0 0.1n
meas tran p_analog avg v(meter_analog) from=0.1u to=0.6u
meas tran p_counter avg v(meter_counter) from=0.1u to=0.6u
meas tran p_bias avg v(meter_bias) from=0.1u to=0.6u
meas tran p_control avg v(meter_control) from=0.1u to=0.6u
let p_analog_uw = p_analog * 1e6
let p_counter_uw = p_counter * 1e6
let p_bias_uw = p_bias * 1e6
let p_column_uw = p_analog_uw + p_counter_uw + p_bias_uw
let p_ctrl_uw = p_control * 1e6
* the column as column_logic delivers it, with its own conversion control
let p_column_delivered_uw = p_column_uw + p_ctrl_uw
print p_analog_uw p_bias_uw p_counter_uw p_column_uw p_ctrl_uw p_column_delivered_uw
.endc
.end
