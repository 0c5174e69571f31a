array_sleep: sleep current of one column with its 1/512 share of the array
* Two transients of one circuit. The first, 2 ms with the clock stopped, lets the virtual rails
* and floating nodes leak to their sleep levels: the comparator, the ramp source and the buffer
* asleep with the bench mirrors on (currents into the bias pins counted), the line with its
* columns' load, and the column slice reset and left with its clock stopped (its leakage,
* reported apart). Currents are averaged over its last 0.2 ms. The second, 0.6 us, starts the
* 100 MHz clock (alterparam of its delay) into what still sees it in sleep: conv_ctrl asleep and
* the array's column-clock gate, shut; their power over the last 0.5 us, clock source included,
* is taken as a supply current at vdd. The shared blocks, conv_ctrl and the gate count at 1/512.

.param vdd=1.8 vdd_pix=3.3
* clock start: past the first transient, at 5 ns in the second
.param t_clk=3m
.include ../build/netlist/comparator.spice
.include ../build/netlist/ramp_gen_array.spice
.include ../build/netlist/ramp_buffer.spice
.include ../build/logic/array_column.spice
.include ../build/logic/conv_ctrl.spice

* supplies, each through its source resistance; one meter a block
Vdda_c vdda_c_src 0 {vdd}
Rdda_c vdda_c_src vdda_c 2
Vddh_r vddh_r_src 0 {vdd_pix}
Rddh_r vddh_r_src vddh_r 0.5
Vdda_r vdda_r_src 0 {vdd}
Rdda_r vdda_r_src vdda_r 2
Vddh_b vddh_b_src 0 {vdd_pix}
Rddh_b vddh_b_src vddh_b 0.5
Vdda_b vdda_b_src 0 {vdd}
Rdda_b vdda_b_src vdda_b 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vddc vddc_src 0 {vdd}
Rddc vddc_src vddc 2
Vddg vddg_src 0 {vdd}
Rddg vddg_src vddg 2
Vbias vddb 0 {vdd}
Vbiash vddbh 0 {vdd_pix}

* bias mirrors stay on, with meters on the pins
Icmp_ref ncmp 0 1u
XMcmp_diode ncmp ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp_out ib_cmp_m ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Vm_cmp ib_cmp_m ib_cmp 0
Iramp_ref vddb nramp 120u
XMramp_diode nramp nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
XMramp_out ib_ramp_m nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
Vm_ramp ib_ramp ib_ramp_m 0
Ibuf_ref nbuf 0 10u
XMbuf_diode nbuf nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMbuf_out ib_buf_m nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
Vm_buf ib_buf_m ib_buf 0

* conv_ctrl's sleep state, through the drive resistance of a cell
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rsleep high_src sleep 200
Rsleep_b low_src sleep_b 200
Raz1 low_src az1 200
Raz2 low_src az2 200
Raz1_b high_src az1_b 200
Raz2_b high_src az2_b 200
Rramp_en low_src ramp_en 200
Rramp_rst high_src ramp_rst 200
Rx8 low_src x8 200

Xramp vddh_r vdda_r 0 ib_ramp x8 ramp_en ramp_rst sleep sleep_b ramp_int ramp_gen_array
Cw_ramp_int ramp_int 0 0.5p
Xbuffer vddh_b vdda_b 0 ib_buf ramp_int line0 sleep sleep_b ramp_buffer

* the line: 300 ohm in eight sections, a section's wire and 64 columns' coupling capacitors
Rl1 line0 line1 37.5
Rl2 line1 line2 37.5
Rl3 line2 line3 37.5
Rl4 line3 line4 37.5
Rl5 line4 line5 37.5
Rl6 line5 line6 37.5
Rl7 line6 line7 37.5
Rl8 line7 line8 37.5
Cl0 line0 0 8.5p
Cl1 line1 0 17p
Cl2 line2 0 17p
Cl3 line3 0 17p
Cl4 line4 0 17p
Cl5 line5 0 17p
Cl6 line6 0 17p
Cl7 line7 0 17p
Cl8 line8 0 8.5p

* the column's comparator at the far end
Vpix pix_src 0 1.5
Rpix pix_src pix 10k
Xcmp vdda_c 0 ib_cmp pix line8 az1 az1_b az2 az2_b sleep sleep_b cmp comparator
Cw_cmp cmp 0 5f

* column slice: reset, clock stopped, windows closed, no token
Vrst_n rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
Xslice low_src rst_n cmp high_src low_src low_src low_src low_src low_src low_src tok
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 vddd 0 array_column

* the free clock into what sees it asleep: conv_ctrl reset with SLEEP_EN high and no START,
* and the column-clock gate, shut (asleep, nothing to read), on their own supplies
Vclk clk_src 0 pulse(0 {vdd} {t_clk} 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Vclk_g clk_g_src 0 pulse(0 {vdd} {t_clk} 0.2n 0.2n 4.8n 10n)
Rclk_g clk_g_src clk_g 50
Vrst_c rst_c 0 pwl(0 0 2n 0 2.2n {vdd})
Xcontrol clk rst_c low_src high_src low_src high_src c_dir c_en c_clr c_done c_ovr c_tx
+ c_az c_az_b c_az c_az_b c_ramp_en c_ramp_rst c_x8 c_sleep c_sleep_b vddc 0 conv_ctrl
Xg_col clk_g low_src 0 0 vddg vddg col_clk sky130_fd_sc_hd__dlclkp_1
Cw_col_clk col_clk 0 50f

Bp_logic meter_logic 0 v = -i(vddc) * v(vddc_src) - i(vclk) * v(clk_src) - i(vddg) * v(vddg_src)
+ - i(vclk_g) * v(clk_g_src)

.csparam n_col=512
.csparam vdd_c={vdd}
.save i(vdda_c) i(vm_cmp) i(vddh_r) i(vdda_r) i(vm_ramp) i(vddh_b) i(vdda_b) i(vm_buf) i(vddd)
.save v(meter_logic) v(c_sleep) v(col_clk) v(line8) v(xcmp.vddv) v(xcmp.vssv)

.control
set num_threads=1

* every figure starts invalid; a measure that fails leaves it so and no figure is printed
let bad = -1e30
let i_cmp_a = bad
let i_cmp_p = bad
let i_r_h = bad
let i_r_a = bad
let i_r_p = bad
let i_b_h = bad
let i_b_a = bad
let i_b_p = bad
let i_sl = bad
let p_logic = bad
let logic_sleep = bad
let gclk_max = bad
* figures of the first transient, kept here so that the second one's plot sees them
let i_comparator_na = bad
let i_ramp_na = bad
let i_buffer_na = bad
let i_slice_leak = bad

* analog part and slice leakage, clock stopped
tran 100n 2m 0 20u
meas tran i_cmp_a avg i(vdda_c) from=1.8m to=2m
meas tran i_cmp_p avg i(vm_cmp) from=1.8m to=2m
meas tran i_r_h avg i(vddh_r) from=1.8m to=2m
meas tran i_r_a avg i(vdda_r) from=1.8m to=2m
meas tran i_r_p avg i(vm_ramp) from=1.8m to=2m
meas tran i_b_h avg i(vddh_b) from=1.8m to=2m
meas tran i_b_a avg i(vdda_b) from=1.8m to=2m
meas tran i_b_p avg i(vm_buf) from=1.8m to=2m
meas tran i_sl avg i(vddd) from=1.8m to=2m
let i_comparator_na = (-i_cmp_a + i_cmp_p) * 1e9
let i_ramp_na = (abs(i_r_h) + abs(i_r_a) + abs(i_r_p)) * 1e9
let i_buffer_na = (abs(i_b_h) + abs(i_b_a) + abs(i_b_p)) * 1e9
let i_slice_leak = -i_sl * 1e9

* clocked logic, 100 MHz
alterparam t_clk=5n
reset
tran 50p 0.6u 0 0.1n
meas tran logic_sleep find v(c_sleep) at=0.55u
meas tran gclk_max max v(col_clk) from=0.1u to=0.6u
meas tran p_logic avg v(meter_logic) from=0.1u to=0.6u

foreach m i_cmp_a i_cmp_p i_r_h i_r_a i_r_p i_b_h i_b_a i_b_p i_sl p_logic logic_sleep gclk_max
  if $m < -1e29
    echo "array_sleep: measure $m did not run"
    quit 1
  end
end
if logic_sleep < vdd_c / 2 | gclk_max > vdd_c / 2
  echo "array_sleep: conv_ctrl not asleep or the column clock not stopped"
  quit 1
end

let i_logic_na = p_logic / vdd_c * 1e9
let i_shared_share_na = (i_ramp_na + i_buffer_na) / n_col
let i_logic_share_na = i_logic_na / n_col
let i_array_sleep_na = i_comparator_na + i_shared_share_na + i_logic_share_na
let i_slice_leak_na = i_slice_leak
let i_ib_ramp_na = i_r_p * 1e9
let i_ib_buf_na = i_b_p * 1e9
let i_ib_cmp_na = i_cmp_p * 1e9
let p_logic_clocked_uw = p_logic * 1e6
print i_ramp_na i_buffer_na i_ib_ramp_na i_ib_buf_na i_ib_cmp_na p_logic_clocked_uw i_logic_na
print i_comparator_na i_shared_share_na i_logic_share_na i_array_sleep_na i_slice_leak_na
.endc
.end
