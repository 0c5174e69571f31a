comparator sleep current with the bias mirror on
.param vdd=1.8
.param pix_reset=1.5

.include ../../build/netlist/comparator.spice

* supplies through a real source impedance
vsupply vsup 0 {vdd}
rvdda vsup vdda 2
rvssa vssa 0 2

* bias: 1 uA reference mirrored by a PMOS pair onto IB_CMP, on a supply of its own so that only
* the pin current is counted; the mirror stays on in sleep
vmirror vmir 0 {vdd}
iref nbp 0 1u
xmref nbp nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout ibm nbp vmir vmir sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vib ibm ib_cmp 0

* asleep from the start, so the operating point holds the floating rails at their leakage balance;
* auto-zero switches open
vsleep sleep_d 0 {vdd}
vsleepb sleepb_d 0 0
rsleep sleep_d sleep 100
rsleepb sleepb_d sleep_b 100
vaz az_d 0 0
vazb azb_d 0 {vdd}
raz1 az_d az1 100
raz1b azb_d az1_b 100
raz2 az_d az2 100
raz2b azb_d az2_b 100

vramp ramp_d 0 0
rramp ramp_d ramp 1k
cramp ramp 0 5.5p
vpix pix_d 0 {pix_reset}
rpix pix_d pix 10k
cpix pix 0 1.5p

xdut vdda vssa ib_cmp pix ramp az1 az1_b az2 az2_b sleep sleep_b cmp comparator
cload cmp 0 5f

.save i(vsupply) i(vib) v(cmp) v(xdut.vddv) v(xdut.vssv) v(xdut.nb) v(ib_cmp)

.tran 1n 2u 0 10n

.meas tran i_vdda avg i(vsupply) from=1u to=2u
.meas tran i_ib avg i(vib) from=1u to=2u
.meas tran cmp_sleep_v avg v(cmp) from=1u to=2u
.meas tran nb_sleep_v avg v(xdut.nb) from=1u to=2u
.meas tran vddv_sleep_v avg v(xdut.vddv) from=1u to=2u
.meas tran vssv_sleep_v avg v(xdut.vssv) from=1u to=2u
.meas tran i_vdda_na param='-i_vdda * 1e9'
.meas tran i_ib_na param='i_ib * 1e9'
.meas tran i_sleep_na param='(i_ib - i_vdda) * 1e9'

* the deck runs in batch mode: the control block only sets the thread count
.control
set num_threads=1
.endc
.end
