column_x8: five CDS conversions with the eightfold ramp, then one at nominal slope
* Conversion k starts on the clock edge at 0.3 + 4k us (x8) and at 20.3 us (nominal). The
* pixel's reset level is set 0.3 us ahead and its signal step falls at the TX edge, 128 counts
* after the start. Reset levels 1.2 to 1.8 V, steps 0.78 to 0.05 V, so the pixel reaches 0.42 V.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include column_logic.inc
.include bench_bias.inc
.include bench_pixel.inc
.include column_bench.inc

* logic inputs
Vsleep_en sleep_en 0 0
Vx8 x8 0 pwl(0 {vdd} 19u {vdd} 19.001u 0)
Vstart start 0 pwl(0 0
+ 0.297u 0 0.2972u {vdd} 0.307u {vdd} 0.3072u 0
+ 4.297u 0 4.2972u {vdd} 4.307u {vdd} 4.3072u 0
+ 8.297u 0 8.2972u {vdd} 8.307u {vdd} 8.3072u 0
+ 12.297u 0 12.2972u {vdd} 12.307u {vdd} 12.3072u 0
+ 16.297u 0 16.2972u {vdd} 16.307u {vdd} 16.3072u 0
+ 20.297u 0 20.2972u {vdd} 20.307u {vdd} 20.3072u 0)

* the column and its logic
Xlogic clk rst_n start sleep_en x8 cmp az1 az1_b az2 az2_b ramp_en ramp_rst x8_r sleep sleep_b tx done ovr
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 vddd 0 column_logic
Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8_r ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* bench pixel: floating-diffusion levels for PIX of about 1.2/0.42, 1.35/0.75, 1.5/1.1, 1.65/1.45,
* 1.8/1.75 V, and 1.5/0.75 V at nominal slope: a near-full-scale code, which shows droop on the
* held gates over the whole signal window
Xpixel pix fd vdd_pix 0 bench_pixel
Rfd fd_src fd 1k
Vfd fd_src 0 pwl(0 1.085
+ 1.585u 1.085 1.595u 0.232 4.0u 0.232 4.01u 1.249
+ 5.585u 1.249 5.595u 0.593 8.0u 0.593 8.01u 1.414
+ 9.585u 1.414 9.595u 0.976 12.0u 0.976 12.01u 1.578
+ 13.585u 1.578 13.595u 1.359 16.0u 1.359 16.01u 1.742
+ 17.585u 1.742 17.595u 1.687 20.0u 1.687 20.01u 1.414
+ 21.585u 1.414 21.595u 0.594)

.save v(xcolumn.xcmp.g2) v(clk) v(ramp_rst) v(cmp) v(pix) v(ramp) v(done) v(ovr) v(tx) v(az1) v(x8_r)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ i(vdda) i(vm_cmp) i(vm_ramp)

.csparam cmp_half='vdd/2'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 34.6u 0 2n

* G2 holds its auto-zero level on Cm alone: its change from the reset decision to the signal
* decision of the nominal conversion is the droop that the CDS code sees. Both are read as CMP
* rises, so the preamp's kickback onto G2 is the same at each.
meas tran g2_reset find v(xcolumn.xcmp.g2) when v(cmp)=$&cmp_half rise=1 td=20.95u
meas tran g2_signal find v(xcolumn.xcmp.g2) when v(cmp)=$&cmp_half rise=2 td=20.95u
let nominal_g2_droop_mv = (g2_signal - g2_reset) * 1000
echo "nominal_g2_droop_mv = $&nominal_g2_droop_mv"

wrdata column_x8.txt v(clk) v(ramp_rst) v(cmp) v(pix) v(ramp) v(done) v(ovr) v(tx)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
.endc
.end
