array_power: power of one column with its 1/512 share of the array, counting, x1 and x8
* The shared ramp source and buffer run awake, the source into its reset switch, then ramping at
* x1 (0.3 us) and, after a reset with X8 set, at x8 (1.7 us), into the line: the RC ladder with
* 512 comparators on it, 504 as the bundle, 7 as the small bundle, and the measured one. Each
* ramp window is averaged over 0.8 us. The measured comparator is held in auto-zero as in power,
* at least what it draws in a window; the others are in conversion (switches open at 0.2 us).
* The column slice (array_column on the kit's cells) counts up at 100 MHz through 256 clocks,
* with its token-group clock, flag clock and latch clock at their rates of an x8 row paced by
* the readout (17, 3 and 1 edges in 512 clocks). conv_ctrl runs one x8 conversion. The cells
* that the array's RTL clocks on every edge while awake (the column-clock gate, the flag, load,
* bus and 32 token-group gates on the gated clock, BUSY, full, en_q and the 14 bus flops) run
* on their own supply. Shared blocks, conv_ctrl and those cells count at 1/512.

.param vdd=1.8 vdd_pix=3.3
* a column's piece of the column-clock wire: 21.6 mm / 512 at about 0.2 fF/um
.param cw_clk=8.4f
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
Vdds vdds_src 0 {vdd}
Rdds vdds_src vdds 2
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

* sequence, through a cell's drive: awake; x1 ramp from 0.3 us; reset and X8 at 1.4 us;
* x8 ramp from 1.7 us; the converting columns' switches open at 0.2 us
.param e=0.2n
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rsleep low_src sleep 200
Rsleep_b high_src sleep_b 200
Rramp_en high_src ramp_en 200
Vrst rst_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+e} 0 1.4u 0 {1.4u+e} {vdd} 1.7u {vdd} {1.7u+e} 0)
Rramp_rst rst_src ramp_rst 200
Vx8 x8_src 0 pwl(0 0 1.45u 0 {1.45u+e} {vdd})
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
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Cw_clk clk 0 {cw_clk}
Vrst_n rst_n 0 pwl(0 0 2n 0 2.2n {vdd})
* token group: 9 edges from 2.005 us, the token in this column for one clock
Vtok tok_clk_src 0 pulse(0 {vdd} 2.005u 0.2n 0.2n 4.8n 10n 9)
Rtok tok_clk_src tok_clk 50
Vtok_in tok_in 0 pwl(0 0 2.0365u 0 {2.0365u+e} {vdd} 2.0465u {vdd} {2.0465u+e} 0)
* flag clock twice, latch clock once in the 256 clocks
Vflag flag_clk_src 0 pulse(0 {vdd} 1.005u 0.2n 0.2n 4.8n 1.28u 2)
Rflag flag_clk_src flag_clk 50
Vload load_clk_src 0 pulse(0 {vdd} 1.505u 0.2n 0.2n 4.8n 10n 1)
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
Vclk_ctrl clk_ctrl_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk_ctrl clk_ctrl_src clk_ctrl 50
Vstart start 0 pwl(0 0 12n 0 12.2n {vdd} 22n {vdd} 22.2n 0)
Xcontrol clk_ctrl rst_n start count_low count_high count_high c_dir c_en c_clr c_done c_ovr c_tx
+ c_az c_az_b c_az c_az_b c_ramp_en c_ramp_rst c_x8 c_sleep c_sleep_b vddc 0 conv_ctrl

* the array's cells on every clock while awake, as in array_logic: the column-clock gate open,
* then on its clock the flag and load gates shut, the bus gate open into 14 flops (data toggling
* each clock), one token-group gate open and 31 shut, and BUSY, full, en_q
Vclk_s clk_s_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
Rclk_s clk_s_src clk_s 50
Vbus_d bus_d 0 pulse(0 {vdd} 7n 0.2n 0.2n 9.8n 20n)
Xg_col clk_s count_high 0 0 vdds vdds gclk sky130_fd_sc_hd__dlclkp_1
Xg_flag gclk count_low 0 0 vdds vdds gclk_flag sky130_fd_sc_hd__dlclkp_1
Xg_load gclk count_low 0 0 vdds vdds gclk_load sky130_fd_sc_hd__dlclkp_1
Xg_bus gclk count_high 0 0 vdds vdds gclk_bus sky130_fd_sc_hd__dlclkp_1
Xbus_f0 gclk_bus bus_d rst_n 0 0 vdds vdds qb0 sky130_fd_sc_hd__dfrtp_1
Xbus_f1 gclk_bus bus_d rst_n 0 0 vdds vdds qb1 sky130_fd_sc_hd__dfrtp_1
Xbus_f2 gclk_bus bus_d rst_n 0 0 vdds vdds qb2 sky130_fd_sc_hd__dfrtp_1
Xbus_f3 gclk_bus bus_d rst_n 0 0 vdds vdds qb3 sky130_fd_sc_hd__dfrtp_1
Xbus_f4 gclk_bus bus_d rst_n 0 0 vdds vdds qb4 sky130_fd_sc_hd__dfrtp_1
Xbus_f5 gclk_bus bus_d rst_n 0 0 vdds vdds qb5 sky130_fd_sc_hd__dfrtp_1
Xbus_f6 gclk_bus bus_d rst_n 0 0 vdds vdds qb6 sky130_fd_sc_hd__dfrtp_1
Xbus_f7 gclk_bus bus_d rst_n 0 0 vdds vdds qb7 sky130_fd_sc_hd__dfrtp_1
Xbus_f8 gclk_bus bus_d rst_n 0 0 vdds vdds qb8 sky130_fd_sc_hd__dfrtp_1
Xbus_f9 gclk_bus bus_d rst_n 0 0 vdds vdds qb9 sky130_fd_sc_hd__dfrtp_1
Xbus_f10 gclk_bus bus_d rst_n 0 0 vdds vdds qb10 sky130_fd_sc_hd__dfrtp_1
Xbus_f11 gclk_bus bus_d rst_n 0 0 vdds vdds qb11 sky130_fd_sc_hd__dfrtp_1
Xbus_f12 gclk_bus bus_d rst_n 0 0 vdds vdds qb12 sky130_fd_sc_hd__dfrtp_1
Xbus_f13 gclk_bus bus_d rst_n 0 0 vdds vdds qb13 sky130_fd_sc_hd__dfrtp_1
Xbusy_f gclk count_high rst_n 0 0 vdds vdds q_busy sky130_fd_sc_hd__dfrtp_1
Xfull_f gclk count_low rst_n 0 0 vdds vdds q_full sky130_fd_sc_hd__dfrtp_1
Xenq_f gclk count_high rst_n 0 0 vdds vdds q_enq sky130_fd_sc_hd__dfrtp_1
Xg_tok0 gclk count_high 0 0 vdds vdds gclk_tok0 sky130_fd_sc_hd__dlclkp_1
Xg_tok1 gclk count_low 0 0 vdds vdds gclk_tok1 sky130_fd_sc_hd__dlclkp_1
Xg_tok2 gclk count_low 0 0 vdds vdds gclk_tok2 sky130_fd_sc_hd__dlclkp_1
Xg_tok3 gclk count_low 0 0 vdds vdds gclk_tok3 sky130_fd_sc_hd__dlclkp_1
Xg_tok4 gclk count_low 0 0 vdds vdds gclk_tok4 sky130_fd_sc_hd__dlclkp_1
Xg_tok5 gclk count_low 0 0 vdds vdds gclk_tok5 sky130_fd_sc_hd__dlclkp_1
Xg_tok6 gclk count_low 0 0 vdds vdds gclk_tok6 sky130_fd_sc_hd__dlclkp_1
Xg_tok7 gclk count_low 0 0 vdds vdds gclk_tok7 sky130_fd_sc_hd__dlclkp_1
Xg_tok8 gclk count_low 0 0 vdds vdds gclk_tok8 sky130_fd_sc_hd__dlclkp_1
Xg_tok9 gclk count_low 0 0 vdds vdds gclk_tok9 sky130_fd_sc_hd__dlclkp_1
Xg_tok10 gclk count_low 0 0 vdds vdds gclk_tok10 sky130_fd_sc_hd__dlclkp_1
Xg_tok11 gclk count_low 0 0 vdds vdds gclk_tok11 sky130_fd_sc_hd__dlclkp_1
Xg_tok12 gclk count_low 0 0 vdds vdds gclk_tok12 sky130_fd_sc_hd__dlclkp_1
Xg_tok13 gclk count_low 0 0 vdds vdds gclk_tok13 sky130_fd_sc_hd__dlclkp_1
Xg_tok14 gclk count_low 0 0 vdds vdds gclk_tok14 sky130_fd_sc_hd__dlclkp_1
Xg_tok15 gclk count_low 0 0 vdds vdds gclk_tok15 sky130_fd_sc_hd__dlclkp_1
Xg_tok16 gclk count_low 0 0 vdds vdds gclk_tok16 sky130_fd_sc_hd__dlclkp_1
Xg_tok17 gclk count_low 0 0 vdds vdds gclk_tok17 sky130_fd_sc_hd__dlclkp_1
Xg_tok18 gclk count_low 0 0 vdds vdds gclk_tok18 sky130_fd_sc_hd__dlclkp_1
Xg_tok19 gclk count_low 0 0 vdds vdds gclk_tok19 sky130_fd_sc_hd__dlclkp_1
Xg_tok20 gclk count_low 0 0 vdds vdds gclk_tok20 sky130_fd_sc_hd__dlclkp_1
Xg_tok21 gclk count_low 0 0 vdds vdds gclk_tok21 sky130_fd_sc_hd__dlclkp_1
Xg_tok22 gclk count_low 0 0 vdds vdds gclk_tok22 sky130_fd_sc_hd__dlclkp_1
Xg_tok23 gclk count_low 0 0 vdds vdds gclk_tok23 sky130_fd_sc_hd__dlclkp_1
Xg_tok24 gclk count_low 0 0 vdds vdds gclk_tok24 sky130_fd_sc_hd__dlclkp_1
Xg_tok25 gclk count_low 0 0 vdds vdds gclk_tok25 sky130_fd_sc_hd__dlclkp_1
Xg_tok26 gclk count_low 0 0 vdds vdds gclk_tok26 sky130_fd_sc_hd__dlclkp_1
Xg_tok27 gclk count_low 0 0 vdds vdds gclk_tok27 sky130_fd_sc_hd__dlclkp_1
Xg_tok28 gclk count_low 0 0 vdds vdds gclk_tok28 sky130_fd_sc_hd__dlclkp_1
Xg_tok29 gclk count_low 0 0 vdds vdds gclk_tok29 sky130_fd_sc_hd__dlclkp_1
Xg_tok30 gclk count_low 0 0 vdds vdds gclk_tok30 sky130_fd_sc_hd__dlclkp_1
Xg_tok31 gclk count_low 0 0 vdds vdds gclk_tok31 sky130_fd_sc_hd__dlclkp_1

* power meters: supplies, clock sources, bias pins
Bp_cmp meter_cmp 0 v = -i(vdda_c) * v(vdda_c_src) + i(vm_cmp) * v(vddb)
Bp_slice meter_slice 0 v = -i(vddd) * v(vddd_src) - i(vclk) * v(clk_src) - i(vtok) * v(tok_clk_src)
+ - i(vflag) * v(flag_clk_src) - i(vload) * v(load_clk_src)
Bp_ctrl meter_ctrl 0 v = -i(vddc) * v(vddc_src) - i(vclk_ctrl) * v(clk_ctrl_src)
Bp_gates meter_gates 0 v = -i(vdds) * v(vdds_src) - i(vclk_s) * v(clk_s_src)
Bp_ramp meter_ramp 0 v = -i(vddh_r) * v(vddh_r_src) - i(vdda_r) * v(vdda_r_src)
Bp_buf meter_buf 0 v = -i(vddh_b) * v(vddh_b_src) - i(vdda_b) * v(vdda_b_src) + i(vm_buf) * v(ib_buf)

.csparam n_col=512
.csparam vdd_c={vdd}
.save v(meter_cmp) v(meter_slice) v(meter_ctrl) v(meter_gates) v(meter_ramp) v(meter_buf)
.save v(ramp_int) v(line0) v(line8) v(tok) v(c_sleep) i(vm_ramp) i(vm_buf)

.control
set num_threads=1
tran 50p 2.9u 0 0.1n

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

* logic over 256 clocks, the ramps over 0.8 us of each window
meas tran p_cmp avg v(meter_cmp) from=0.3u to=2.86u
meas tran p_slice avg v(meter_slice) from=0.3u to=2.86u
meas tran p_ctrl avg v(meter_ctrl) from=0.3u to=2.86u
meas tran p_gates avg v(meter_gates) from=0.3u to=2.86u
meas tran p_ramp1 avg v(meter_ramp) from=0.5u to=1.3u
meas tran p_buf1 avg v(meter_buf) from=0.5u to=1.3u
meas tran p_ramp8 avg v(meter_ramp) from=1.9u to=2.7u
meas tran p_buf8 avg v(meter_buf) from=1.9u to=2.7u
meas tran i_pin_ramp avg i(vm_ramp) from=0.5u to=1.3u
meas tran i_pin_buf avg i(vm_buf) from=0.5u to=1.3u
meas tran l1a find v(line8) at=0.5u
meas tran l1b find v(line8) at=1.3u
meas tran l8a find v(line8) at=1.9u
meas tran l8b find v(line8) at=2.7u
meas tran ctrl_sleep find v(c_sleep) at=2.8u

foreach m p_cmp p_slice p_ctrl p_gates p_ramp1 p_ramp8 p_buf1 p_buf8 l1a l1b l8a l8b ctrl_sleep i_pin_ramp i_pin_buf
  if $m < -1e29
    echo "array_power: measure $m did not run"
    quit 1
  end
end

* the line ramps at both slopes (nominal 78.1 and 625 mV/us) and the sequencer is awake
let slope_x1_mv_per_us = (l1b - l1a) / 0.8u * 1e-3
let slope_x8_mv_per_us = (l8b - l8a) / 0.8u * 1e-3
let slope_ratio = slope_x8_mv_per_us / slope_x1_mv_per_us
if slope_x1_mv_per_us < 50 or slope_x1_mv_per_us > 110 or slope_ratio < 7 or slope_ratio > 9
  echo "array_power: the line does not ramp at x1 and x8"
  print slope_x1_mv_per_us slope_x8_mv_per_us
  quit 1
end
if ctrl_sleep > vdd_c / 2
  echo "array_power: conv_ctrl is asleep, not converting"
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
