sleep: sleep current of the comparator and ramp source, and the counter's leakage
* The column holds the logic's sleep state and the bench mirrors stay on. Currents are averaged
* over the last 0.2 ms of a 2 ms transient, so the virtual rails and floating nodes have leaked
* to their sleep levels first. The counter is the synthesised netlist on the kit's cells, reset
* and then left with its clock stopped: its figure is leakage alone.

.param vdd=1.8 vdd_pix=3.3
.include ../build/netlist/column.spice
.include ../build/logic/column_counter.spice
.include bench_bias.inc

* supplies, each through its source resistance
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 2
Vbias vddb 0 {vdd}

* bias mirrors stay on, with meters on the pins
Xbias ib_cmp_b ib_ramp_b vddb 0 bench_bias icmp=1u iramp=8u
Vm_cmp ib_cmp_b ib_cmp 0
Vm_ramp ib_ramp ib_ramp_b 0

* the logic's sleep state, through the drive resistance of a cell
Vsleep sleep_src 0 {vdd}
Rsleep sleep_src sleep 200
Vsleep_b sleep_b_src 0 0
Rsleep_b sleep_b_src sleep_b 200
Vaz az_src 0 0
Raz1 az_src az1 200
Raz2 az_src az2 200
Vaz_b az_b_src 0 {vdd}
Raz1_b az_b_src az1_b 200
Raz2_b az_b_src az2_b 200
Vramp_en ramp_en_src 0 0
Rramp_en ramp_en_src ramp_en 200
Vramp_rst ramp_rst_src 0 {vdd}
Rramp_rst ramp_rst_src ramp_rst 200
Vx8 x8_src 0 0
Rx8 x8_src x8 200
Vpix pix_src 0 1.5
Rpix pix_src pix 10k

Xcolumn vdda 0 ib_cmp ib_ramp pix ramp x8 ramp_en ramp_rst az1 az1_b az2 az2_b sleep sleep_b cmp column

* counter: reset, clock stopped, window closed
Vclk clk 0 0
Vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
Vdir dir 0 {vdd}
Ven en 0 0
Vclr clr 0 0
Xcounter clk rst_n cmp dir en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 stopped vddd 0 column_counter

.save i(vdda) i(vm_cmp) i(vm_ramp) i(vddd) v(cmp) v(xcolumn.xcmp.vddv) v(xcolumn.xcmp.vssv)

.control
set num_threads=1
tran 100n 2m 0 20u
meas tran i_vdda avg i(vdda) from=1.8m to=2m
meas tran i_ib_cmp avg i(vm_cmp) from=1.8m to=2m
meas tran i_ib_ramp avg i(vm_ramp) from=1.8m to=2m
meas tran i_vddd avg i(vddd) from=1.8m to=2m
meas tran vddv find v(xcolumn.xcmp.vddv) at=2m
meas tran vssv find v(xcolumn.xcmp.vssv) at=2m
let i_vdda_na = -i_vdda * 1e9
let i_ib_cmp_na = i_ib_cmp * 1e9
let i_ib_ramp_na = i_ib_ramp * 1e9
let i_sleep_na = i_vdda_na + i_ib_cmp_na
let i_counter_leak_na = -i_vddd * 1e9
print i_vdda_na i_ib_cmp_na i_ib_ramp_na i_sleep_na i_counter_leak_na
.endc
.end
