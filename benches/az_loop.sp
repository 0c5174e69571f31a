az_loop: phase margin of the two auto-zero loops, each broken where it enters its switch
* The comparator is drawn here from its four blocks, with its wire loads, so that each loop can be
* opened at the preamp's gate, where the loop enters a high impedance and the switch and its
* capacitor stay on the return side: copy a at G1, copy b at G2, each while the other loop stays
* closed. A large L closes the loop at DC and a large C injects the test signal, so the loop gain
* is L = -v(return) / v(injected). Copy c repeats copy b with VDDV held by a large capacitor: the
* ratio of the two G2 gains gives the gain of the inner loop that closes through VDDV and its
* header, 1 + T = L(held) / L(free), negative when that loop feeds back positively.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include bench_bias.inc

* supply through the source resistance of the column benches
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vbias vddb 0 {vdd}
Xbias_a a_ib unused_a vddb 0 bench_bias icmp=1u iramp=8u
Xbias_b b_ib unused_b vddb 0 bench_bias icmp=1u iramp=8u
Xbias_c c_ib unused_c vddb 0 bench_bias icmp=1u iramp=8u
Rload_a unused_a vddb 1meg
Rload_b unused_b vddb 1meg
Rload_c unused_c vddb 1meg

* auto-zero: both switches closed, awake, pixel and ramp still
Vaz az 0 {vdd}
Vaz_b az_b 0 0
Vsleep sleep 0 0
Vsleep_b sleep_b 0 {vdd}
Vpix pix 0 1.5
Vramp ramp 0 0

* copy a: G1 loop opened at the preamp's G1 gate
Xa_input pix ramp a_g1 a_g2 a_d1 a_out1 az az_b az az_b vdda 0 cmp_input
Xa_preamp a_vddv a_vssv 0 a_g1_gate a_g2 a_d1 a_out1 a_nb a_vddv2 preamp
Xa_stage2 a_vddv2 a_vssv 0 a_out1 a_cmp a_nb stage2
Xa_sleep vdda 0 a_vddv a_vssv a_vddv2 a_ib a_nb sleep sleep_b a_cmp sleep_net
Ca_g1 a_g1 0 4f
Ca_g2 a_g2 0 4f
Ca_d1 a_d1 0 2f
Ca_out1 a_out1 0 3f
Ca_nb a_nb 0 3f
Ca_vddv a_vddv 0 5f
Ca_vddv2 a_vddv2 0 5f
Ca_vssv a_vssv 0 5f
La a_g1 a_g1_gate 1G
Ca_inject a_inject a_g1_gate 1
Va_inject a_inject 0 dc 0 ac 1

* copy b: G2 loop opened at the preamp's G2 gate
Xb_input pix ramp b_g1 b_g2 b_d1 b_out1 az az_b az az_b vdda 0 cmp_input
Xb_preamp b_vddv b_vssv 0 b_g1 b_g2_gate b_d1 b_out1 b_nb b_vddv2 preamp
Xb_stage2 b_vddv2 b_vssv 0 b_out1 b_cmp b_nb stage2
Xb_sleep vdda 0 b_vddv b_vssv b_vddv2 b_ib b_nb sleep sleep_b b_cmp sleep_net
Cb_g1 b_g1 0 4f
Cb_g2 b_g2 0 4f
Cb_d1 b_d1 0 2f
Cb_out1 b_out1 0 3f
Cb_nb b_nb 0 3f
Cb_vddv b_vddv 0 5f
Cb_vddv2 b_vddv2 0 5f
Cb_vssv b_vssv 0 5f
Lb b_g2 b_g2_gate 1G
Cb_inject b_inject b_g2_gate 1
Vb_inject b_inject 0 dc 0 ac 1

* copy c: as copy b, with VDDV held
Xc_input pix ramp c_g1 c_g2 c_d1 c_out1 az az_b az az_b vdda 0 cmp_input
Xc_preamp c_vddv c_vssv 0 c_g1 c_g2_gate c_d1 c_out1 c_nb c_vddv2 preamp
Xc_stage2 c_vddv2 c_vssv 0 c_out1 c_cmp c_nb stage2
Xc_sleep vdda 0 c_vddv c_vssv c_vddv2 c_ib c_nb sleep sleep_b c_cmp sleep_net
Cc_g1 c_g1 0 4f
Cc_g2 c_g2 0 4f
Cc_d1 c_d1 0 2f
Cc_out1 c_out1 0 3f
Cc_nb c_nb 0 3f
Cc_vddv_held c_vddv 0 1
Cc_vddv2 c_vddv2 0 5f
Cc_vssv c_vssv 0 5f
Lc c_g2 c_g2_gate 1G
Cc_inject c_inject c_g2_gate 1
Vc_inject c_inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10G
let loop_g1 = -v(a_g1) / v(a_g1_gate)
let loop_g2 = -v(b_g2) / v(b_g2_gate)
let re_g1 = real(loop_g1)
let im_g1 = imag(loop_g1)
let re_g2 = real(loop_g2)
let im_g2 = imag(loop_g2)
let loop_g2_held = -v(c_g2) / v(c_g2_gate)
let re_g2_held = real(loop_g2_held)
let im_g2_held = imag(loop_g2_held)
wrdata az_loop.txt re_g1 im_g1 re_g2 im_g2 re_g2_held im_g2_held
.endc
.end
