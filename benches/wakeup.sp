wakeup: first conversion after sleep, against an always-awake column
* Column a sleeps from reset and is woken by the first START; column b never sleeps. Both convert
* the same pixel on the same clock: a near-full-scale step (1.5 V to 0.75 V) at nominal slope, so a
* ramp slope still settling after wake-up shows in a's code.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include wakeup_logic.inc
.include bench_bias.inc
.include bench_pixel.inc

* supplies, each through its source resistance
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vpix vpix_src 0 {vdd_pix}
Rpix vpix_src vdd_pix 5
Vbias vddb 0 {vdd}

* bias mirrors, one pair a column
Xbias_a a_ib_cmp a_ib_ramp vddb 0 bench_bias icmp=1u iramp=8u
Xbias_b b_ib_cmp b_ib_ramp vddb 0 bench_bias icmp=1u iramp=8u

* clock and logic inputs
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd})
Vx8 x8 0 0
Va_sleep_en a_sleep_en 0 {vdd}
Vb_sleep_en b_sleep_en 0 0
Vstart start 0 pwl(0 0 5.297u 0 5.2972u {vdd} 5.307u {vdd} 5.3072u 0)

Xlogic clk rst_n start x8 a_sleep_en a_cmp b_sleep_en b_cmp
+ a_az1 a_az1_b a_az2 a_az2_b a_ramp_en a_ramp_rst a_x8 a_sleep a_sleep_b a_tx a_done a_ovr
+ a_dout0 a_dout1 a_dout2 a_dout3 a_dout4 a_dout5 a_dout6 a_dout7 a_dout8 a_dout9 a_dout10 a_dout11
+ b_az1 b_az1_b b_az2 b_az2_b b_ramp_en b_ramp_rst b_x8 b_sleep b_sleep_b b_tx b_done b_ovr
+ b_dout0 b_dout1 b_dout2 b_dout3 b_dout4 b_dout5 b_dout6 b_dout7 b_dout8 b_dout9 b_dout10 b_dout11
+ vddd 0 wakeup_logic
Xa vdda 0 a_ib_cmp a_ib_ramp a_pix a_ramp a_x8 a_ramp_en a_ramp_rst a_az1 a_az1_b a_az2 a_az2_b a_sleep a_sleep_b
+ a_cmp column
Xb vdda 0 b_ib_cmp b_ib_ramp b_pix b_ramp b_x8 b_ramp_en b_ramp_rst b_az1 b_az1_b b_az2 b_az2_b b_sleep b_sleep_b
+ b_cmp column
* Both columns start from the state that a long sleep leaves: the operating point with every
* control line at its sleep level (the logic's reset state), so the floating preamp gates, VDDV and
* the ramp's filtered gates start where leakage holds them, not at zero.
.ic v(a_sleep)={vdd} v(a_sleep_b)=0 v(a_az1)=0 v(a_az1_b)={vdd} v(a_az2)=0 v(a_az2_b)={vdd}
+ v(a_ramp_en)=0 v(a_ramp_rst)={vdd} v(a_x8)=0
+ v(b_sleep)={vdd} v(b_sleep_b)=0 v(b_az1)=0 v(b_az1_b)={vdd} v(b_az2)=0 v(b_az2_b)={vdd}
+ v(b_ramp_en)=0 v(b_ramp_rst)={vdd} v(b_x8)=0

* one floating-diffusion waveform, a bench pixel each: PIX 1.5 V, then 0.75 V at the TX edge
Xpixel_a a_pix a_fd vdd_pix 0 bench_pixel
Xpixel_b b_pix b_fd vdd_pix 0 bench_pixel
Rfd_a fd_src a_fd 1k
Rfd_b fd_src b_fd 1k
Vfd fd_src 0 pwl(0 1.414 6.585u 1.414 6.595u 0.594)

.save v(xa.xcmp.g1) v(xa.xcmp.g2) v(xb.xcmp.g1) v(xb.xcmp.g2) v(xa.xcmp.vddv)
.save v(clk) v(a_sleep) v(a_ramp_rst) v(a_cmp) v(a_pix) v(a_ramp) v(a_done) v(a_ovr)
+ v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(a_dout4) v(a_dout5) v(a_dout6) v(a_dout7) v(a_dout8) v(a_dout9)
+ v(a_dout10) v(a_dout11)
+ v(b_ramp_rst) v(b_cmp) v(b_pix) v(b_ramp) v(b_done) v(b_ovr)
+ v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3) v(b_dout4) v(b_dout5) v(b_dout6) v(b_dout7) v(b_dout8) v(b_dout9)
+ v(b_dout10) v(b_dout11)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 19.5u 0 2n
wrdata wakeup.txt v(clk) v(a_sleep) v(a_ramp_rst) v(a_cmp) v(a_pix) v(a_ramp) v(a_done) v(a_ovr)
+ v(a_dout0) v(a_dout1) v(a_dout2) v(a_dout3) v(a_dout4) v(a_dout5) v(a_dout6) v(a_dout7) v(a_dout8) v(a_dout9)
+ v(a_dout10) v(a_dout11)
+ v(b_ramp_rst) v(b_cmp) v(b_pix) v(b_ramp) v(b_done) v(b_ovr)
+ v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3) v(b_dout4) v(b_dout5) v(b_dout6) v(b_dout7) v(b_dout8) v(b_dout9)
+ v(b_dout10) v(b_dout11)
.endc
.end
