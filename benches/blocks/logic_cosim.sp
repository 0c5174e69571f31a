column_logic under d_cosim: one eightfold conversion with set comparator crossings
* The reset window opens 64 counts after START is taken (edge at 105 ns: 745 ns) and the signal
* window 158 counts after it (1685 ns). CMP rises 21.3 counts into the first and 171.3 counts
* into the second, so the code is 171 - 21 = 150; DONE at 3685 ns. Expected: dout_code = 150,
* ovr_flag = 0, t_wake just after 105 ns, t_window just after 745 ns (kit buffer delay).

.param vdd=1.8
.include ../column_logic.inc
.csparam half={vdd/2}

vddd vddd_src 0 {vdd}
rvddd vddd_src vddd 1
vssd vssd 0 0

* 100 MHz clock through a 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 42n 0 42.2n {vdd})
vstart start 0 pwl(0 0 102n 0 102.2n {vdd} 112n {vdd} 112.2n 0)
vsleep sleep_en 0 {vdd}
vx8 x8 0 {vdd}
vcmp cmp 0 pwl(0 0 957.9n 0 958.1n {vdd} 1399.9n {vdd} 1400.1n 0 3397.9n 0 3398.1n {vdd})

xlogic clk rst_n start sleep_en x8 cmp
+ az1 az1_b az2 az2_b ramp_en ramp_rst x8_out sleep sleep_b tx done ovr
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ vddd vssd column_logic

.control
set num_threads=1
save clk done ovr ramp_rst sleep tx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
tran 50p 3.8u
meas tran t_wake when v(sleep)=half fall=1
meas tran t_window when v(ramp_rst)=half fall=2
meas tran t_done when v(done)=half rise=1
* DOUT from the bit levels at the last time point, two's complement
let n = length(time) - 1
let code = 0
let code = code + (v(d0)[n] gt half) * 1
let code = code + (v(d1)[n] gt half) * 2
let code = code + (v(d2)[n] gt half) * 4
let code = code + (v(d3)[n] gt half) * 8
let code = code + (v(d4)[n] gt half) * 16
let code = code + (v(d5)[n] gt half) * 32
let code = code + (v(d6)[n] gt half) * 64
let code = code + (v(d7)[n] gt half) * 128
let code = code + (v(d8)[n] gt half) * 256
let code = code + (v(d9)[n] gt half) * 512
let code = code + (v(d10)[n] gt half) * 1024
let code = code + (v(d11)[n] gt half) * 2048
if code >= 2048
  let code = code - 4096
end
let dout_code = code
let ovr_flag = v(ovr)[n] gt half
print dout_code ovr_flag
.endc
.end
