* Bench surroundings of one column with its logic: supplies, bias mirrors, clock and reset.
* Top-level elements, included by the column benches. Nodes: vdda, vddd, vdd_pix, ib_cmp,
* ib_ramp, clk, rst_n.

* supplies, each through its source resistance
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vpix vpix_src 0 {vdd_pix}
Rpix vpix_src vdd_pix 5
Vbias vddb 0 {vdd}

* bias mirrors, with meters on the pins
Xbias ib_cmp_b ib_ramp_b vddb 0 bench_bias icmp=1u iramp=8u
Vm_cmp ib_cmp_b ib_cmp 0
Vm_ramp ib_ramp ib_ramp_b 0

* 100 MHz clock through a 50 ohm source; reset released between clock edges
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 47n 0 47.2n {vdd})
