array_power: power of one column with its 1/512 share of the array, counting, x1 and x8
* Two transients of one circuit. The analog one (1.9 us, logic held still): the shared ramp
* source and buffer awake, the source into its reset switch, ramping at x1 from 0.3 us and, after a
* reset with X8 set, at x8 from 1.25 us, into the line: the RC ladder with its 512 comparators, 504
* as the bundle, 7 as the small bundle and the measured one; each ramp window averaged over 0.4 us.
* The measured comparator is held in auto-zero as in power, at least what it draws in a window;
* the others convert (switches open at 0.2 us). The logic one (0.75 us, alterparam of t_log): the
* column slice (array_column on the kit's cells) counts up at 100 MHz through 64 clocks, with its
* token-group clock, flag clock and latch clock at no less than their rates in an x8 row paced
* by the readout (17, 3 and 1 edges in 512 clocks); conv_ctrl runs an x8 conversion; the cells
* that the array's RTL clocks on every edge while awake run on their own supplies. Every clock
* source's power into its pin is counted. Shared blocks, conv_ctrl and those cells count at 1/512.

.param vdd=1.8 vdd_pix=3.3
* a column's piece of the column-clock wire: 21.6 mm / 512 at about 0.2 fF/um
.param cw_clk=8.4f
* logic start: past the analog transient, at 0 in the logic one
.param t_log=1
.include ../build/netlist/comparator.spice
.include ../build/netlist/ramp_gen_array.spice
.include ../build/netlist/ramp_buffer.spice
.include ../build/array/comparator_bundle.spice
.include ../build/array/comparator_bundle7.spice
.include ../build/logic/array_column.spice
.include ../build/logic/conv_ctrl.spice

* supplies, each through its source resistance; one meter a block
Vdda_c vdda_c_src 0 {vdd}
Rdda_c vdda_c_src vdda_c 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vddc vddc_src 0 {vdd}
Rddc vddc_src vddc 2
Vddh_r vddh_r_src 0 {vdd_pix}
Rddh_r vddh_r_src vddh_r 0.5
Vdda_r vdda_r_src 0 {vdd}
Rdda_r vdda_r_src vdda_r 2
Vddh_b vddh_b_src 0 {vdd_pix}
Rddh_b vddh_b_src vddh_b 0.5
Vdda_b vdda_b_src 0 {vdd}
Rdda_b vdda_b_src vdda_b 2
* the other 511 comparators: not counted
Vdda_l vdda_l_src 0 {vdd}
Rdda_l vdda_l_src vdda_l 0.1
Vbias vddb 0 {vdd}
Vbiash vddbh 0 {vdd_pix}

* IB_CMP: 1 uA pfet mirror, outputs of m=1 (measured), m=504 and m=7 (bundles)
Icmp_ref ncmp 0 1u
XMcmp_diode ncmp ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp_out ib_cmp_m ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Vm_cmp ib_cmp_m ib_cmp 0
XMcmp_b ib_cmp_b ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=504
XMcmp_7 ib_cmp_7 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=7
* IB_RAMP: 120 uA pulled out by a 1:1 nfet mirror; the block draws it from VDDH
Iramp_ref vddb nramp 120u
XMramp_diode nramp nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
XMramp_out ib_ramp_m nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
Vm_ramp ib_ramp ib_ramp_m 0
* IB_BUF: 10 uA pushed in by a thick-oxide pfet mirror on VDDH
Ibuf_ref nbuf 0 10u
XMbuf_diode nbuf nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMbuf_out ib_buf_m nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
Vm_buf ib_buf_m ib_buf 0

* sequence, through a cell's drive: awake; x1 ramp from 0.3 us; reset at 0.95 us and X8 at 1.0 us;
* x8 ramp from 1.25 us; the converting columns' switches open at 0.2 us
.param e=0.2n
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rsleep low_src sleep 200
Rsleep_b high_src sleep_b 200
Rramp_en high_src ramp_en 200
Vrst rst_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+e} 0 0.95u 0 {0.95u+e} {vdd} 1.25u {vdd} {1.25u+e} 0)
Rramp_rst rst_src ramp_rst 200
Vx8 x8_src 0 pwl(0 0 1.0u 0 {1.0u+e} {vdd})
Rx8 x8_src x8 200

Xramp vddh_r vdda_r 0 ib_ramp x8 ramp_en ramp_rst sleep sleep_b ramp_int ramp_gen_array
Cw_ramp_int ramp_int 0 0.5p
Xbuffer vddh_b vdda_b 0 ib_buf ramp_int line0 sleep sleep_b ramp_buffer

* the line: 300 ohm in eight sections, 0.5 pF of wire a section
Rl1 line0 line1 37.5
Rl2 line1 line2 37.5
Rl3 line2 line3 37.5
Rl4 line3 line4 37.5
Rl5 line4 line5 37.5
Rl6 line5 line6 37.5
Rl7 line6 line7 37.5
Rl8 line7 line8 37.5
Cl0 line0 0 0.25p
Cl1 line1 0 0.5p
Cl2 line2 0 0.5p
Cl3 line3 0 0.5p
Cl4 line4 0 0.5p
Cl5 line5 0 0.5p
Cl6 line6 0 0.5p
Cl7 line7 0 0.5p
Cl8 line8 0 0.25p

* measured comparator at the far end, in auto-zero
Raz1 high_src az1 200
Raz2 high_src az2 200
Raz1_b low_src az1_b 200
Raz2_b low_src az2_b 200
Vpix pix_src 0 1.5
Rpix pix_src pix 10k
Xcmp vdda_c 0 ib_cmp pix line8 az1 az1_b az2 az2_b sleep sleep_b cmp comparator
Cw_cmp cmp 0 5f

* the other 511: switches open at 0.2 us, stiff drive for 504 copies
Vaz_l az_l 0 pwl(0 {vdd} 0.2u {vdd} {0.2u+e} 0)
Vaz_l_b az_l_b 0 pwl(0 0 0.2u 0 {0.2u+e} {vdd})
Vsl_l sl_l 0 0
Vsl_l_b sl_l_b 0 {vdd}
Rpixb pix_src pixb 20
Xbundle vdda_l 0 ib_cmp_b pixb line4 az_l az_l_b az_l az_l_b sl_l sl_l_b cmpb comparator_bundle
Cw_cmpb cmpb 0 2.5p
Rpix7 pix_src pix7 1.4k
Xbundle7 vdda_l 0 ib_cmp_7 pix7 line1 az_l az_l_b az_l az_l_b sl_l sl_l_b cmp7 comparator_bundle7
Cw_cmp7 cmp7 0 35f

* column slice: 100 MHz clock, its wire piece on the pin; counting up from reset, CMP low
Vclk clk_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Cw_clk clk 0 {cw_clk}
Vrst_n rst_n 0 pwl(0 0 2n 0 2.2n {vdd})
* token group: 2 edges from 0.405 us, the token in this column for the first
Vtok tok_clk_src 0 pulse(0 {vdd} {t_log+0.405u} 0.2n 0.2n 4.8n 10n 2)
Rtok tok_clk_src tok_clk 50
Vtok_in tok_in 0 pulse(0 {vdd} {t_log+0.3965u} 0.2n 0.2n 9.8n 1 1)
* flag clock and latch clock once each
Vflag flag_clk_src 0 pulse(0 {vdd} {t_log+0.205u} 0.2n 0.2n 4.8n 10n 1)
Rflag flag_clk_src flag_clk 50
Vload load_clk_src 0 pulse(0 {vdd} {t_log+0.305u} 0.2n 0.2n 4.8n 10n 1)
Rload load_clk_src load_clk 50
Vcount_high count_high 0 {vdd}
Vcount_low count_low 0 0
Xslice clk rst_n count_low count_high count_high count_low flag_clk load_clk tok_clk tok_in tok
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 vddd 0 array_column
* each bus output into the OR tree's input
Cb0 bus0 0 2f
Cb1 bus1 0 2f
Cb2 bus2 0 2f
Cb3 bus3 0 2f
Cb4 bus4 0 2f
Cb5 bus5 0 2f
Cb6 bus6 0 2f
Cb7 bus7 0 2f
Cb8 bus8 0 2f
Cb9 bus9 0 2f
Cb10 bus10 0 2f
Cb11 bus11 0 2f
Cb12 bus12 0 2f

* conv_ctrl: one x8 conversion from START; STOPPED tied high as in array_logic; AZ1 and AZ2 on one net
Vclk_ctrl clk_ctrl_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk_ctrl clk_ctrl_src clk_ctrl 50
Vstart start 0 pulse(0 {vdd} {t_log+12n} 0.2n 0.2n 9.8n 1 1)
Xcontrol clk_ctrl rst_n start count_low count_high count_high c_dir c_en c_clr c_done c_ovr c_tx
+ c_az c_az_b c_az c_az_b c_ramp_en c_ramp_rst c_x8 c_sleep c_sleep_b vddc 0 conv_ctrl

* The array's cells on every clock while awake, as array_logic clocks them, each kind once on its
* own supply and clock, counted n times: open gates (the column-clock gate, the bus gate and the
* token group's gate that holds the token), each into 14 flops' clock pins; shut gates (flag,
* load and the other 31 token groups); bus flops with data toggling every clock (BUS_VALID and
* 13 bits); flops with data still (BUSY, full, en_q)
.param n_open=3 n_shut=33 n_ftog=14 n_fstill=3
Vclk_go clk_go_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk_go clk_go_src clk_go 50
Vclk_gs clk_gs_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk_gs clk_gs_src clk_gs 50
Vclk_ft clk_ft_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk_ft clk_ft_src clk_ft 50
Vclk_fs clk_fs_src 0 pulse(0 {vdd} {t_log+5n} 0.2n 0.2n 4.8n 10n)
Rclk_fs clk_fs_src clk_fs 50
Vbus_d bus_d 0 pulse(0 {vdd} {t_log+7n} 0.2n 0.2n 9.8n 20n)
Xg_open clk_go count_high 0 0 vddgo vddgo gclk_open sky130_fd_sc_hd__dlclkp_1
* 14 flops' clock pins
Cg_open gclk_open 0 25f
Xg_shut clk_gs count_low 0 0 vddgs vddgs gclk_shut sky130_fd_sc_hd__dlclkp_1
Xf_tog clk_ft bus_d rst_n 0 0 vddft vddft q_tog sky130_fd_sc_hd__dfrtp_1
Xf_still clk_fs count_high rst_n 0 0 vddfs vddfs q_still sky130_fd_sc_hd__dfrtp_1
Vddgo vddgo_src 0 {vdd}
Rddgo vddgo_src vddgo 2
Vddgs vddgs_src 0 {vdd}
Rddgs vddgs_src vddgs 2
Vddft vddft_src 0 {vdd}
Rddft vddft_src vddft 2
Vddfs vddfs_src 0 {vdd}
Rddfs vddfs_src vddfs 2

* power meters: supplies, clock sources, bias pins
Bp_cmp meter_cmp 0 v = -i(vdda_c) * v(vdda_c_src) + i(vm_cmp) * v(vddb)
Bp_slice meter_slice 0 v = -i(vddd) * v(vddd_src) - i(vclk) * v(clk_src) - i(vtok) * v(tok_clk_src)
+ - i(vflag) * v(flag_clk_src) - i(vload) * v(load_clk_src)
Bp_ctrl meter_ctrl 0 v = -i(vddc) * v(vddc_src) - i(vclk_ctrl) * v(clk_ctrl_src)
Bp_gates meter_gates 0 v = {n_open} * (-i(vddgo) * v(vddgo_src) - i(vclk_go) * v(clk_go_src))
+ + {n_shut} * (-i(vddgs) * v(vddgs_src) - i(vclk_gs) * v(clk_gs_src))
+ + {n_ftog} * (-i(vddft) * v(vddft_src) - i(vclk_ft) * v(clk_ft_src))
+ + {n_fstill} * (-i(vddfs) * v(vddfs_src) - i(vclk_fs) * v(clk_fs_src))
Bp_ramp meter_ramp 0 v = -i(vddh_r) * v(vddh_r_src) - i(vdda_r) * v(vdda_r_src)
Bp_buf meter_buf 0 v = -i(vddh_b) * v(vddh_b_src) - i(vdda_b) * v(vdda_b_src) + i(vm_buf) * v(ib_buf)

.csparam n_col=512
.csparam vdd_c={vdd}
.save v(meter_cmp) v(meter_slice) v(meter_ctrl) v(meter_gates) v(meter_ramp) v(meter_buf)
.save v(ramp_int) v(line0) v(line8) v(tok) v(c_sleep) i(vm_ramp) i(vm_buf)

.control
set num_threads=1

* every figure starts invalid; a measure that fails leaves it so and no figure is printed
let bad = -1e30
let p_cmp = bad
let p_slice = bad
let p_ctrl = bad
let p_gates = bad
let p_ramp1 = bad
let p_ramp8 = bad
let p_buf1 = bad
let p_buf8 = bad
let l1a = bad
let l1b = bad
let l8a = bad
let l8b = bad
let ctrl_sleep = bad
let i_pin_ramp = bad
let i_pin_buf = bad
let q_tok = bad

* analog: the ramps over 0.4 us of each window
tran 1n 1.9u 0 2n
meas tran p_cmp avg v(meter_cmp) from=0.5u to=1.85u
meas tran p_ramp1 avg v(meter_ramp) from=0.5u to=0.9u
meas tran p_buf1 avg v(meter_buf) from=0.5u to=0.9u
meas tran p_ramp8 avg v(meter_ramp) from=1.45u to=1.85u
meas tran p_buf8 avg v(meter_buf) from=1.45u to=1.85u
meas tran i_pin_ramp avg i(vm_ramp) from=0.5u to=0.9u
meas tran i_pin_buf avg i(vm_buf) from=0.5u to=0.9u
meas tran l1a find v(line8) at=0.5u
meas tran l1b find v(line8) at=0.9u
meas tran l8a find v(line8) at=1.45u
meas tran l8b find v(line8) at=1.85u

* logic: 64 clocks
alterparam t_log=0
reset
tran 50p 0.75u 0 0.1n
meas tran p_slice avg v(meter_slice) from=0.1u to=0.74u
meas tran p_ctrl avg v(meter_ctrl) from=0.1u to=0.74u
meas tran p_gates avg v(meter_gates) from=0.1u to=0.74u
meas tran ctrl_sleep find v(c_sleep) at=0.7u
meas tran q_tok find v(tok) at=0.41u

foreach m p_cmp p_slice p_ctrl p_gates p_ramp1 p_ramp8 p_buf1 p_buf8 l1a l1b l8a l8b ctrl_sleep i_pin_ramp i_pin_buf q_tok
  if $m < -1e29
    echo "array_power: measure $m did not run"
    quit 1
  end
end

* the line ramps at both slopes (nominal 78.1 and 625 mV/us), the sequencer is awake, the token
* passed through the slice
let slope_x1_mv_per_us = (l1b - l1a) / 0.4u * 1e-3
let slope_x8_mv_per_us = (l8b - l8a) / 0.4u * 1e-3
let slope_ratio = slope_x8_mv_per_us / slope_x1_mv_per_us
if slope_x1_mv_per_us < 50 or slope_x1_mv_per_us > 110 or slope_ratio < 7 or slope_ratio > 9
  echo "array_power: the line does not ramp at x1 and x8"
  print slope_x1_mv_per_us slope_x8_mv_per_us
  quit 1
end
if ctrl_sleep > vdd_c / 2 or q_tok < vdd_c / 2
  echo "array_power: conv_ctrl asleep or no token in the slice"
  quit 1
end

let p_comparator_uw = p_cmp * 1e6
let p_slice_uw = p_slice * 1e6
let p_conv_ctrl_uw = p_ctrl * 1e6
let p_array_gates_uw = p_gates * 1e6
let p_ctrl_share_uw = (p_ctrl + p_gates) / n_col * 1e6
let p_ramp_x1_uw = p_ramp1 * 1e6
let p_ramp_x8_uw = p_ramp8 * 1e6
let p_buffer_x1_uw = p_buf1 * 1e6
let p_buffer_x8_uw = p_buf8 * 1e6
let i_ib_ramp_ua = i_pin_ramp * 1e6
let i_ib_buf_ua = i_pin_buf * 1e6
let p_shared_x1_uw = (p_ramp1 + p_buf1) / n_col * 1e6
let p_shared_x8_uw = (p_ramp8 + p_buf8) / n_col * 1e6
let p_column_x1_uw = p_comparator_uw + p_slice_uw + p_ctrl_share_uw + p_shared_x1_uw
let p_column_x8_uw = p_comparator_uw + p_slice_uw + p_ctrl_share_uw + p_shared_x8_uw
let p_array_column_uw = max(p_column_x1_uw, p_column_x8_uw)
print slope_x1_mv_per_us slope_x8_mv_per_us
print p_ramp_x1_uw p_ramp_x8_uw p_buffer_x1_uw p_buffer_x8_uw i_ib_ramp_ua i_ib_buf_ua
print p_conv_ctrl_uw p_array_gates_uw
print p_comparator_uw p_slice_uw p_ctrl_share_uw p_shared_x1_uw p_shared_x8_uw
print p_column_x1_uw p_column_x8_uw p_array_column_uw
.endc
.end
