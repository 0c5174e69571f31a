* Bench surroundings of the array: eight simulated columns along the ramp line and the bundle of
* the other 504, the shared ramp source and buffer, the array's logic of eight columns, supplies,
* bias mirrors, clock and reset. Included by the array benches, which add the pixels' levels,
* START, SLEEP_EN, X8 and the reset (nodes start, sleep_en, x8, rst_n) and what they measure.
*
* Columns c0..c7 sit on line nodes 0, 1, 2, 3, 5, 6, 7 and 8 (node 0 at the buffer, node 8 at the
* far end); the bundle sits at node 4, the middle of the line.

.include ../build/array/comparator_bundle.spice
.include ../build/array/bench_pixel_bundle.spice
.include array_logic.inc
.include bench_pixel.inc

* supplies, each through the source resistance of a wide rail
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.1
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.1
Vddh vddh_src 0 {vdd_pix}
Rddh vddh_src vddh 0.5
Vpix vpix_src 0 {vdd_pix}
Rpix vpix_src vdd_pix 0.1
Vbias vddb 0 {vdd}
Vbiash vddbh 0 {vdd_pix}

* IB_CMP pushed into each comparator by a pfet mirror that stays on in sleep; the bundle's output
* device carries its 504 columns
Icmp_ref ncmp 0 1u
XMcmp_diode ncmp ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp0 ib_cmp0 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp1 ib_cmp1 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp2 ib_cmp2 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp3 ib_cmp3 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp4 ib_cmp4 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp5 ib_cmp5 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp6 ib_cmp6 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmp7 ib_cmp7 ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMcmpb ib_cmpb ncmp vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=504

* IB_RAMP, 120 uA pulled out of the ramp source by an nfet mirror; IB_BUF, 10 uA pushed into the
* buffer by a thick pfet mirror on the pixel supply
Iramp_ref vddb nramp 120u
XMramp_diode nramp nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
XMramp_out ib_ramp nramp 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=8 ad=34.8 as=39.15 pd=276.64 ps=311.22 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1
Ibuf_ref nbuf 0 10u
XMbuf_diode nbuf nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMbuf_out ib_buf nbuf vddbh vddbh sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1

* 100 MHz clock through a 50 ohm source; the deck drives rst_n
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50

* the array's logic, eight columns
Xlogic clk rst_n start sleep_en x8 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7
+ az1 az1_b az2 az2_b ramp_en ramp_rst x8_r sleep sleep_b tx done busy bus_valid bus_ovr
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 vddd 0 array_logic

* the bundle's controls through kit buffers sized for 504 columns of switch gates
xbb_az1   az1   0 0 vddd vddd b_az1   sky130_fd_sc_hd__buf_16
xbb_az1_b az1_b 0 0 vddd vddd b_az1_b sky130_fd_sc_hd__buf_16
xbb_az2   az2   0 0 vddd vddd b_az2   sky130_fd_sc_hd__buf_16
xbb_az2_b az2_b 0 0 vddd vddd b_az2_b sky130_fd_sc_hd__buf_16
xbb_sl    sleep   0 0 vddd vddd b_sleep   sky130_fd_sc_hd__buf_16
xbb_sl_b  sleep_b 0 0 vddd vddd b_sleep_b sky130_fd_sc_hd__buf_16

* shared ramp source and buffer
Xramp vddh vdda 0 ib_ramp x8_r ramp_en ramp_rst sleep sleep_b ramp_int ramp_gen_array
Cw_ramp_int ramp_int 0 0.5p
Xbuffer vddh vdda 0 ib_buf ramp_int line0 sleep sleep_b ramp_buffer

* the ramp line: 21.6 mm of wide top metal, 300 ohm in eight sections, its wire capacitance
* estimated at 0.5 pF a section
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

* eight simulated columns, each with a bench pixel; the counters are in the logic
Xc0 vdda 0 ib_cmp0 pix0 line0 az1 az1_b az2 az2_b sleep sleep_b cmp0 comparator
Xc1 vdda 0 ib_cmp1 pix1 line1 az1 az1_b az2 az2_b sleep sleep_b cmp1 comparator
Xc2 vdda 0 ib_cmp2 pix2 line2 az1 az1_b az2 az2_b sleep sleep_b cmp2 comparator
Xc3 vdda 0 ib_cmp3 pix3 line3 az1 az1_b az2 az2_b sleep sleep_b cmp3 comparator
Xc4 vdda 0 ib_cmp4 pix4 line5 az1 az1_b az2 az2_b sleep sleep_b cmp4 comparator
Xc5 vdda 0 ib_cmp5 pix5 line6 az1 az1_b az2 az2_b sleep sleep_b cmp5 comparator
Xc6 vdda 0 ib_cmp6 pix6 line7 az1 az1_b az2 az2_b sleep sleep_b cmp6 comparator
Xc7 vdda 0 ib_cmp7 pix7 line8 az1 az1_b az2 az2_b sleep sleep_b cmp7 comparator
Cw_cmp0 cmp0 0 5f
Cw_cmp1 cmp1 0 5f
Cw_cmp2 cmp2 0 5f
Cw_cmp3 cmp3 0 5f
Cw_cmp4 cmp4 0 5f
Cw_cmp5 cmp5 0 5f
Cw_cmp6 cmp6 0 5f
Cw_cmp7 cmp7 0 5f
Xpix0 pix0 fd0 vdd_pix 0 bench_pixel
Xpix1 pix1 fd1 vdd_pix 0 bench_pixel
Xpix2 pix2 fd2 vdd_pix 0 bench_pixel
Xpix3 pix3 fd3 vdd_pix 0 bench_pixel
Xpix4 pix4 fd4 vdd_pix 0 bench_pixel
Xpix5 pix5 fd5 vdd_pix 0 bench_pixel
Xpix6 pix6 fd6 vdd_pix 0 bench_pixel
Xpix7 pix7 fd7 vdd_pix 0 bench_pixel
Rfd0 fd0_src fd0 1k
Rfd1 fd1_src fd1 1k
Rfd2 fd2_src fd2 1k
Rfd3 fd3_src fd3 1k
Rfd4 fd4_src fd4 1k
Rfd5 fd5_src fd5 1k
Rfd6 fd6_src fd6 1k
Rfd7 fd7_src fd7 1k

* the other 504 columns as one bundle at the middle of the line, their counters' inputs as load
Xbundle vdda 0 ib_cmpb pixb line4 b_az1 b_az1_b b_az2 b_az2_b b_sleep b_sleep_b cmpb comparator_bundle
Cw_cmpb cmpb 0 2.5p
Xpixb pixb fdb vdd_pix 0 bench_pixel_bundle
Rfdb fdb_src fdb 2
