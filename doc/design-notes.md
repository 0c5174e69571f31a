# Design notes

Each design failure met while building the column: what was seen, why, and what changed. Figures
are from schematic simulations unless a note says otherwise.

## ramp_gen

**IB_RAMP pin too low at ss_cold (found from device checks).** A single cascode bias made by a
resistor level shift would have left the IB_RAMP pin near 0.1 V at ss_cold, where a pfet_01v8
needs 1.31 V of |Vgs| at 0.5 uA and the cascode's body effect another 0.2 V. Each cascode now has
its body tied to its source and is wide and short, so the shift drops to 120 kohm x 0.5 uA and
the pin sits at 0.25 V at ss_cold.

**Steering dead band (found by analysis, not simulated).** Transmission gates at the cascode drain
would leave a dead band at 1.62 V (the nfet passes up to about 0.8 V, the pfet only from about
1.0 V), which breaks the 0.85 V swing. The current is steered by PMOS switches at the cascode
source instead, around 1.2 to 1.5 V where both are fully on, with one ramp cascode and one dump
cascode per branch.

**Slope droop after wake at ff_hot.** The x1 slope fell 0.85% over the first microseconds after
wake and the x1 nonlinearity was 0.49 LSB. The idle x8 branches' floating cascode nodes and
n-wells drained into RAMP below threshold with a 1/t tail once the cascode gate fell at wake. The
extra branches now have their own cascode-gate net (G2X), held at VDDA in x1 mode, and the
nonlinearity is 0.11 LSB (ramp_gen_slope block bench, ff_hot).

**Slow x8 wake at ss_cold.** The x8 reset-ramp slope was 1.0% low 0.44 us after wake. The
0.5 uA reference slews about 200 fF of mirror gates, slowed further by about 40 fF of parasitic
on a 300 kohm poly filter resistor and by minimum-size pass devices to the extra branches. The
filter resistor is now 100 kohm and the pass devices 1.5 um wide; the error is below 0.2%. The
x8 pre-ramp is still short after a mode change (20 to 61 mV against 100 mV), so the first x8
reset decision comes early in its window; the filter time constant is only about 10 ns, so the
filter does little against reference noise in the ramp's band.

## Comparator

**Preamp tail starved at ss_cold.** CMP was high before every ramp at ss_cold and the supply
current was only 5.8 uA. A pfet_01v8 mirror needs 1.12 to 1.25 V of Vsg at 3 uA at ss_cold,
which left the tail node at 20 mV. The mirror and the stage-2 PMOS are pfet_01v8_lvt, which need
0.82 V there.

**Bias pin too high.** IB_CMP sat at 1.46 V at ss_cold, so the bench mirror went into triode and
delivered 0.86 uA. The bias-pin cut (W 1, L 0.5) has its source at NB, about 0.74 V up, and body
effect left it almost no overdrive. The cut devices are now W 2, L 0.15 and the pin sits near NB.

**Slow CMP edge.** A single output inverter gave 2.35 ns at tt and 2.97 ns at ss_cold at nominal
slope. Three inverters in a row give 0.85 to 1.33 ns.

**Offset stored from supply droop.** At ff_hot the nominal delay was 186 ns against 76 ns at tt,
and a slow ramp never decided. During auto-zero stage 2's output rests near the inverter's trip
point, so the inverter crowbars and VDDV sagged 40 mV; when G2's switch opens the comparator
decides and VDDV recovers while G1 is still tied to D1, which stored 2 to 4 mV of offset. The
first two inverters are long-channel, and the headers and footers were widened (W 12 and W 6).

**Tail current and power too high.** The tail ran at 7.4 uA instead of 6 and the comparator drew
25.1 uW at tt, because a 1 um-wide bias diode and a 6 um tail do not scale by width alone
(narrow-width effect). Diode, tail and stage-2 load are now built from equal 1.5 um fingers, and
stage 2 runs at 3 uA: 16.6 uW.

**Regular-threshold auto-zero switches barely conduct.** At tt, G1 ended the pre-ramp 26 mV away
from D1 and G2 33 mV away from OUT1, through about 660 kohm. The auto-zero level is 0.8 to 1.1 V,
where a regular pfet (|Vt| about 1.0 to 1.1 V) and a regular nfet with about 1 V of source-body
bias are both nearly off. Both switches are nfet_01v8_lvt plus pfet_01v8_lvt (W 1, L 0.5); when
open, each gate is reverse-biased by at least 0.5 V.

**Sleep current overstated by the bench.** The comparator's sleep current read about 1 uA because
the bench mirror's reference drew from the measured supply. The bench mirrors have their own
supply.

## Logic

**Chatter at the window's start stopped the count near 0.** The first two reads of a window carry
CMP from before it through the synchroniser, so two lows from before the window armed the stop.
Two skip states now make only CMP sampled inside the window count.

**Gated groups stayed unknown under reset in Icarus.** RST_N starts low, so there is no reset
edge, and the gated clocks never fired. Every clock gate also opens while RST_N is low, so the
free clock resets everything.

**Hold race in the chained clock gates.** A gate clocked by the gate below it latched carries
launched by CLK, racing its own delayed clock edge. A chained gate's enable uses only its own
group's carry and CLR.

**Counter power.** Nibble-wide clock gating on every group would draw about 41 uW, because each
dlclkp costs about 4 uW on its clock pin. Only bit 0, the synchroniser, the stop-state gate and
the gate for bits 1 to 3 see every clock; bits 4 to 7 and 8 to 11 hang on a chain of gates fired
on carry or borrow.

**First conversion after reset never started.** In the column bench RST_N was released 0.1 ns
after a clock edge, which the bridges put on the same event. The window timer's gate, open under
reset, passed that edge with RST_N already high, so the timer counted to 17 in the idle state and
the first phase, waiting for 11, never ended. The timer is now clocked by START and cleared while
idle, so a conversion always starts it from zero whatever the reset timing.

**Two columns cannot share ngspice with Icarus.** A second d_cosim instance of the same .vvp stops
with "This VVP simulation has already run and can not be reused" and then crashes, because Icarus
runs one simulation a process. The wakeup bench's two columns share one Verilog top
(benches/wakeup_logic.sv).

**The two-column logic hung ngspice.** With both columns' 48 outputs on one port, the wakeup
bench made no progress past its first timestep, while the same Verilog ran in Icarus alone in a
second. ivlng hangs on a port wider than 32 bits; each column now has its own 24-bit output port.

**Unequal ramp reset holds.** RAMP_RST held the ramp for 8 counts before the reset ramp and for
30 before the signal ramp, with the source running into the switch for all of it, so the two
ramps did not start from the same source state. The source is now steered off through TX and the
pixel's settling, and a SIGRST phase turns it back on into the closed reset switch for exactly 8
counts before the signal window, as RAMPRST does before the reset window. A first version also
left the reset switch open until SIGRST. Then the comparator, which after a decision with full
overdrive is deep in its clamped state, had only 8 counts to fall back at ss_cold, and the
comp_delay bench found CMP high when the signal window of its no-signal conversion opened. The
switch closes at TX again.

## Comparator delay against the pixel step

**The signal decision came 24 ns after the reset decision at nominal slope.** At tt the
comparator decided 134 ns after the crossing in the reset window and 158 to 167 ns in the signal
window (36 ns of spread on the comp_delay bench), so the nominal-slope code was 2.3 LSB high
against 1 count. The main cause is the reset decision's start-up transient: with tau1 about
120 ns, the reset ramp starts only 1.3 tau1 before its crossing and decides early, while the
signal decision, after a long stretch far below the trip point, sits at its steady-state delay. A
faster preamp cannot hold the noise within the power budget (gate-referred noise goes as
1/(gm tau1) and was already 58.6 uV at ff_hot against 60). The preamp now has an output clamp: a
sense PMOS at the mirror's current density against a threshold finger on NB, which feeds OUT1
through a diode once OUT1 falls about 50 to 100 mV below its auto-zero level. Both decisions then
follow the same clamped path up to the release point, and near the trip point the clamp is off,
so it adds no load and no noise there. The signal and reset decisions now agree within 1 ns at
every corner for steps of 0.05 to 0.8 V (comparator_delay block bench).

**Clamp too weak at ff_hot.** With a W 0.42, L 2 sense device the difference was still 9 ns at
ff_hot: the sense PMOS runs at strong-inversion Vsg, so its current grows only 1.3 times per
40 mV, and its narrow-width ratio moves 20% over corners. At W 1, L 2.4 it rests at 0.65 to 0.73
of the threshold current at every corner (W 1, L 2 half-engaged at rest at ff_hot and cost gain).

**G1 charged through its open switch.** With OUT1 clamped, M1 turns off and D1 rose to 1.87 V at
ff_hot, leaving the open G1 switch's LVT PMOS only 0.11 V into cut-off with 0.8 V across it. It
leaked 7 fC into G1 over a 10 us ramp (about 8 mV), and the signal decision at a 0.8 V step came
137 ns early. A diode from D1 to OUT1 keeps D1 within a threshold of OUT1; the leak is now 3 aC.

**Positive loop around the G2 auto-zero loop at ss_cold.** The az_loop bench found the G2 loop
gain negative at low frequency (-317). The clamp's sense current through the 0.4 kohm headers
moved VDDV, and D1 and G1 followed it through the closed G1 switch. The headers are twice as wide
(about 0.2 kohm), and the loop gain is +159 with 92 degrees of margin; the comparator's sleep
current at ff_hot rose from 5.1 to 12.4 nA.

**Auto-zero switches not regular-threshold.** The specification asks for regular-threshold
transmission gates, and the first switches were LVT because a regular W 1, L 0.5 pair barely
conducts at the auto-zero level (see above). The switches are now nfet_01v8 and pfet_01v8 at
L 0.15, the pfet twice as wide as the nfet. At ss, 1.62 V and -20 C the auto-zero level is 0.76 V,
where a W 2 / W 4 pair conducts in about 22 kohm and a W 4 / W 8 pair in about 11 kohm (dc sweeps
of the pair alone); the pair's slow region (0.4 Mohm near 0.9 V for W 2 / W 4) lies above the
level that the gates settle to there. W 2 / W 4 was tried first and was too slow after a large
pixel step (below); W 4 / W 8 stands. G2 moves 0.012 mV between the two decisions of the
near-full-scale nominal conversion at ff_hot (column_x8).

**G2 auto-zero loop gain 2.6 times the preamp's at ss_cold.** The az_loop bench gave a G2 loop
gain of 19.5 at tt and 159 at ss_cold, against about 62 at both corners with VDDV held by a large
capacitor. Stage 2, its inverters and the clamp's sense device drew from the preamp's VDDV a
current that follows OUT1 (the first inverter's crowbar peaks at the trip point, where stage 2
rests during auto-zero), and through the header that current moved VDDV and with it the mirror
and OUT1. The loop it closed was negative at tt and positive at ss_cold. Stage 2 and the clamp's
sense device now sit on their own header pair (VDDV2), and the two pairs share the former header
width, so the sleep leakage is unchanged. The az_loop bench prints the inner loop's gain from the
G2 loop with and without VDDV held: -0.010 to 0.014 at tt, ss_cold and ff_hot, -0.096 to 0.050
over eight mismatch samples at tt, with the bench supply now behind the 2 ohm of the column
benches.

**Comparator noise up with the regular switches.** At ff_hot the comparator's share per decision
went from 112 to 139 uV when the LVT switches became the regular W 2 / W 4 pair (noise bench with
only the switches changed), and is 111 uV with the W 4 / W 8 pair that stands. The extra noise sits near 100 MHz, where stage 2 (M7 and M6) is seen
at OUT1 through M6's gate-drain capacitance, and it follows where N2 rests at the .noise
operating point. A longer switch (L 0.5) made it worse (148 uV).

**Auto-zero not settled after a large pixel step at ss_cold.** On the extracted comparator alone
(comparator_delay, five conversions) the conversion that follows a 0.4 to 1.5 V pixel step decided
about 20 ns later than the others at ss_cold (10 ns on the schematic), against a 10 ns limit on the
spread. G1 ended the auto-zero 1.6 mV from D1 and G2 2.2 mV from OUT1, against about 0.8 and 0.2
mV in the other conversions: through W 2 / W 4 switches the gates crossed the pair's slow region
near 0.9 V too slowly. The switches are now W 4 / W 8 (about 11 kohm at the auto-zero level at
ss_cold); the spread is 3.7 ns extracted at ss_cold.

**AZM drifting with OUT1 at ss_cold.** The column's droop row found the held G2 0.18 mV higher
at the signal decision than at the reset decision at ss_cold, against 0.012 mV at ff_hot, where
leakage is greatest. The pfet that holds AZM at D1 has only 0.76 V of Vsg at ss_cold and was off,
so AZM followed OUT1 through the open switch, and the 3 fF of wiring between AZM and G2 carried
the step onto G2. AZM is now held by a regular pair (pfet W 0.84, nfet W 0.42, L 0.15); the
change is 0.026 mV at ss_cold (column_x8, extracted comparator). With the pair, comparator_decide
finds the static trip point 2.4 to 2.8 mV above the auto-zero level at G1 in the crossings,
against 0.6 to 1.25 mV before; the cause has not been traced. The CDS removes it, and the
column's reset decisions stay 31 to 37 counts into their window.

**Slower decisions on the extracted comparator.** With the drawn wiring (39 fF on OUT1 beside
the 90 fF band-limit capacitor, and about 110 fF on each gate) the nominal decision delay at
ss_cold rose from about 115 to 177 ns in comparator_decide, and the column's nominal reset
decision from 27 to 37 counts into its window. The spread that the specification limits stays
small, and the noise bench's integration times now use 37 counts.

**Timestep too small in the block bench.** comparator_decide stalled at ff_hot with a 0.05 V
step; it runs with gear integration, whose delays agree with the trapezoidal runs within 0.3 ns.

## Benches

**Static trip sequence too short for the extracted comparator.** The third sequence of
comparator_decide rises only 1.9 mV past the pre-ramp level at the pixel, and the extracted
comparator trips 2.7 mV past it at ss_cold (1.2 mV at G1), so no decision was found in any
crossing case. The sequence now rises 16.5 mV past it. The same bench stopped with "Timestep too
small" at the third ramp reset at slow_cold on a 0.2 ns maximum step, and now runs on 0.05 ns.

**Ramp swing unmeasured when the ramp never compresses.** At ff with high resistors and
capacitors and 1.98 V, the eightfold ramp stays within 1% of its slope to its end, so
ramp_gen_slope found no point where it falls 1% low and printed neither the swing nor, on the
same line, the slopes. The bench now prints the end level as a lower bound on the swing there.

**Loop broken at the wrong place.** The first az_loop deck opened the G2 loop at OUT1, between
the preamp and the switch, and so took the 1 pF of the switch and Cm off the preamp's output: it
showed a resonance and 18 degrees of margin. Each loop is now opened at the preamp's gate, a high
impedance, with the switch and capacitor on the return side.

**x8 codes 0.9 LSB high at ff_hot.** At ff_hot every eightfold conversion read about +0.9 LSB,
and a block bench at the x8 slope put the signal decision 13.4 ns after the reset decision
(0.09 ns at tt), while nominal slope was fine. The open G2 auto-zero switch's LVT PMOS has its
gate at VDDA, and after an x8 reset decision the ramp runs about 0.3 V further, so OUT1 rises to
within 50 mV of VDDV and that device is barely off: it leaked 5 to 15 nA into G2 at ff_hot and
moved the held trip level by about 4 mV before the signal decision. The G2 switch is now two
switches in series (OUT1 to AZM to G2) with AZM held at D1 through a regular PMOS while they are
open, so the device on the G2 side keeps at least 0.4 V of reverse gate bias. The x8 real errors
at ff_hot are now -0.26 to -0.03 LSB (column_x8, schematic).

**First x8 conversion after a mode change.** The ramp source's extra x8 branches take about
0.4 us to wake, so the first x8 conversion's pre-ramp reaches only 57 to 85 mV instead of 87 to
112 mV and its reset decision comes 15 to 17 counts into the window instead of 21. Both windows
still see the same slope within 1%, and DOUT equals its clock-grid prediction; no change was made.

## Layout

**PIX and RAMP wired unequally to G1.** An early placement of the comparator ran the PIX and RAMP
spines side by side, so PIX crossed three G1 tracks and RAMP one: 1.1 fF more from PIX to G1, a
0.2% code-gain error that delayed the signal decision of a 0.8 V step by 19 ns at tt (extracted).
The spines now run PIX, VSSA, G1, VSSA, G2, VSSA, RAMP, so each of PIX and RAMP crosses one G1
track, and the two couplings agree within 0.04 fF.

**Stale level netlists.** After a change to cmp_input.sch, LVS compared the drawn switches with
the old sizes in build/netlist/comparator.spice: a level's netlist holds its children, but make
rebuilt it only when its own schematic or a symbol changed. Every level netlist now depends on
every schematic.

## Ramp source noise

**Ramp noise four times its budget.** The noise bench put one CDS code at 648 uV at tt and 720 uV
at ff_hot against 300, almost all of it the ramp's. A breakdown gave 420 uV to each of the two
bench mirror nfets, 159 uV to the ramp's mirror unit and 156 uV to its diode: a 1:1 mirror copies
its reference's noise current, and the 10 ns gate filter cuts nothing in the ramp's band. A
filter with a bypass closed at wake was tried and not landed, because it freezes the reference
noise sampled over the short settling time as a gain error (doc/attempts/noise_cds-1.md). The
mirror first divided an eightfold reference (IB_RAMP 4 uA into eight diode units), with units of
1.2/8 um for 1/f noise: 333 uV at ff_hot (doc/attempts/noise_cds-2.md). Most of what was left was
still the reference's noise, so the mirror now divides a sixteenfold reference (IB_RAMP 8 uA into
sixteen units): 277 uV at ff_hot in the noise bench (doc/attempts/noise_cds-3.md).

**Noise estimate set by where the sweep started.** The CDS figure was 277 uV from a sweep that
began at 100 Hz and 306 uV with the same spectra taken down to 1 Hz at ff_hot, because the ramp's
current was still 1/f there and no observation fixed the lower limit. Temporal noise is now taken
as in the EMVA 1288 standard (Standard for Characterization of Image Sensors and Cameras), from
the difference of two frames 10 s apart, the shortest exposure of a deep-sky frame series: each
spectrum is weighted by 2 sin^2(pi f T_frame) and the sweep starts at 1 mHz. The ramp's 1/f came
from the 1:1 bench reference mirror (W 16, L 4) and a single W 1.2, L 8 mirror unit. Branch 1 of
the mirror is now two W 1.2, L 16 devices in parallel (four times the gate area; a single W 2.4
device gave 19% less current through the narrow-width threshold), and the bench reference is a
4:1 nfet mirror with a W 64, L 16 output. The figure at ff_hot is 244 uV, the ramp's 1/f share
72 uV.

**Noise integration times out of date.** The noise bench's post step integrated the reset ramp
over 21 counts, while column_x8's nominal conversions decide 25 to 27 counts into the reset
window: the 21 came from an earlier design and was never brought along. The times now use 27
counts (the most seen at any corner or sample), which adds about 1 uV at ff_hot.

**IB_RAMP pin too low with long units.** With L 8 units and the level shift scaled down in
proportion, the pin fell from 0.25 to 0.17 V at ss_cold and the x1 slope there fell 2%: L 8
raises the pfet's |Vth| by about 80 mV at ss_cold, and the pin sits one diode Vsg and the level
shift below VDDA. The level shift is 3 kohm, the units 1.2 um wide and the cascodes twice as
wide, which puts the pin back at 0.24 V. With sixteen units at 8 uA the level shift is 1.7 kohm and
the two pin cuts 2 um wide; the ramp_gen_slope block bench, with its own nfet mirror, puts the
pin at 0.22 V at ss_cold, as it does for the eight-unit source in the same bench. There the
bench's W 16, L 4 mirror gives 2% less current than at 0.5 V (a dc sweep of the pair at ss_cold),
well inside the 15% that the windows are sized for.

**Ramp nonlinearity up with long units (traced: not reproduced).** A record gave an x1
endpoint-line deviation of 0.37 LSB at ff_hot for both the eight- and the sixteen-unit source,
against 0.11 LSB with the short units; the run that printed it was not kept. The ramp_gen_slope
block bench was run again at ff_hot on the source and bench of each of those commits (09048aa,
eight units: 0.063 LSB; 05d82dc, sixteen units: 0.062 LSB, with its own W 16, L 4 bench mirror
and with today's 4:1 reference alike) and on today's source (0.061 LSB). Each figure is what the
source's output time constant predicts: R_out C_R is 21 to 22 ms there, and a ramp
V = s tau (1 - exp(-t / tau)) over the 10.24 us of full scale bends from its endpoint line by
V_FS T / (8 tau) = 0.062 LSB. The 0.37 LSB stands for no run that can be repeated; INL is now
judged on the model, whose ramp is fitted to the ramp's slope against its voltage at each corner.

**Slow x8 wake with eight long units.** The x8 reset-ramp slope was 0.51% low at ss_cold after
wake with a 100 kohm gate resistor, because eight 9.6 um2 gates hang behind it. The resistor is
25 kohm and the error is 0.105%.

## Model

**Model one count off on two of five conversions (pre-ramp slope).** The model's first fit took
the ramp's slope from a free ramp with G1 floating, as in a window, and put the comparator's
auto-zero level on the ramp's pre-ramp. The codes of column_x8's five eightfold conversions came
out 121, 94, 63, 32, 8 against the transistors' 121, 95, 64, 32, 8 at tt; the real-valued codes
agreed within 0.1 LSB, but every decision of the model fell 4.5 ns late, and two codes crossed a
clock edge. Cause: while the switches are closed, G1 is tied to the preamp and the whole of
Cramp loads RAMP, so the pre-ramp runs 3.4% (x8) to 4.4% (x1) slower than a window's ramp, and
the level held at auto-zero stood 2.9 mV lower than the model's. The model's ramp now takes a
slope factor while AZ1 is high, and the steps of the reset switch's release and of the steering
to the dump node, each fitted from a block deck whose controls come through the kit's buffers.
The real-valued codes then agree within 0.03 LSB.

**First conversion after wake-up one count off (open, within the limit).** In column_x8 the
transistors' first conversion after reset decides about 5 ns earlier than the later ones in both
windows (x8 at tt): its pre-ramp rises 4.6% short, so its auto-zero level stands lower. The code
is unchanged in the real-valued sense (121.43 against the model's 121.41), but the phase on the
clock grid moves and the model's code is 122 against 121. The ramp model now carries the source's
settling from SLEEP's fall, 1 - A exp(-t / tau), fitted per mode from a pre-ramp that starts
120 ns after a wake-up from the sleeping column's operating point (each mode has a run of its
own: one run that woke the eightfold mode from a short sleep, with X8 changed while asleep, gave a
settling deeper and slower than any that the column shows). That settling is over within about
300 ns, while column_x8's column wakes at the reset's release and its first pre-ramp starts
370 ns later, so it does not explain the short first pre-ramp; the cause is not traced (the
comparator's own settling after wake-up, seen through Cramp while G1 is tied to D1, is the
likely one). The bench prints the real-valued difference beside the code difference.

**Model comparator kept CMP high through reset.** The logic bench found that a CMP rise already
on its way (the model's delay TD after a crossing) still arrived after AZ1 or SLEEP had reset the
comparator: a decision in the last TD of a window left CMP high in the next auto-zero, and the
next conversion's reset window saw no low read (code 95 for 128, OVR set). A reset now drops
every move of CMP still on its way.

**Model check on the clock grid tripped on a tie.** The model bench checks every DOUT of the INL
sweep against the count that the model's own decisions give on the clock grid. One decision fell
exactly on a clock edge (to the picosecond), where the synchroniser may read it on either side;
the check now accepts either count for a decision within 2 ps of an edge.

**Model bench decks ran at 1.8 V at every corner.** At ss_cold the model's codes drifted from the
transistors' by up to 1.5 LSB, growing with the code, and the eightfold slope of the transistor
run stood 1.1% above that of the block decks at the same corner. Cause: the model bench types the
corner's header ahead of a deck, and column_x8.sp and noise.sp set `.param vdd=1.8 vdd_pix=3.3`
after it, which ngspice takes as the last word; signoff's own runs restate the corner's values
after the deck. The bench now drops a deck's own values of every parameter that the header sets,
and refuses a header without vdd and vdd_pix. The real-valued codes then agree within 0.043 LSB
at every corner.

**Model fault first missed.** The planted slip of the cascode gate on VSSA left that cascode in
saturation over the whole swing: the model's INL went from 0.035 to 0.081 LSB at tt, far inside
its limit, so it was no fault a designer would miss that the row could catch. The gate on RAMP
turns the cascode into a diode and bends the ramp's top (51 LSB at tt). In the first CI with it,
the fault was still not caught: at ss_cold the bent ramp left conversions of the INL sweep with no
decision, and the bench stopped with an error instead of a figure. A conversion that ends with
OVR now enters the INL with its saturated DOUT, so a range that does not convert shows in the
figure.

## Auto-zero and wake-up (the fourth review)

**Static trip error from the switch order.** comparator_decide found the trip point 2.4 to 2.8 mV
above the auto-zero level at G1 in the crossings. The G2 switch opened 20 ns before the G1 switch;
in between, OUT1 was released with that switch's charge, and G1's loop, still closed, followed it
through the mirror's output conductance: G1 fell 2.5 mV while G2 fell 0.75 mV (slow_cold,
extracted). Equal N and P W*L made it worse (2.9 mV), because at ss_cold the pfet is nearly off at
the 0.78 V auto-zero level and carries little charge. Both switches now open on one edge, 0.2 mV
(comparator_decide at slow_cold, signoff sim of crossings/column_crossings.toml).

**Woken comparator still settling when its switches opened.** Started from the sleep state's
operating point instead of .ic zeros, the wakeup bench at ss_cold found the woken comparator high
when its reset window opened (no figure), and at tt its reset decision 2.9 counts before the awake
column's. The tail bias NB comes up from its sleep clamp in about 150 ns at ss_cold, while VDDV is
up in 20 ns, so D1 and OUT1 overshoot towards VDDV; with the switches closed at wake-up, G1 and G2
followed them to 0.86 V and were still falling through the pre-ramp, pulling RAMP down through
Cramp (a 7.7 mV pre-ramp against 10.4). Closing the switches 8 counts after wake-up was not enough
at ss_cold, and 16 counts with only 4 before the pre-ramp left G1 climbing from its sleep level
(180 mV below the auto-zero level at tt) through the pre-ramp: 6.6 counts late at tt. The wake is
now 16 counts with the switches open and 16 with them closed: reset_lag_counts 0.97, -0.37 and
1.79 at tt, ss_cold and ff_hot, t_wake_ns 957, 951 and 974 (wakeup, signoff sim of each corner,
extracted comparator, with the switches opening 6 counts into the hold as described under Array).
The wake-up at ss_cold keeps 49 ns of its 1000 ns, and the lag at ff_hot 0.2 of its 2 counts.

**g2 droop read on the wrong edge.** After the wake grew by 20 counts, column_x8's droop row read
0.455 mV at tt: its measures took the first CMP rise after 20.75 us, which now fell in the
auto-zero rather than in the reset window. The measures start at 20.95 us, 64 counts after that
conversion's START. The pixel steps of the column benches moved with TX, now 128 counts after
START.

## Array

**Far columns high when the reset window opened.** With the auto-zero switches opening at the start
of the hold, as in the column, array_x8's columns 2 to 7 had CMP high when their reset windows
opened. The far end of the 300 ohm line lags the buffer by about 20 ns, so at x8 the line was still
rising when the switches stored it and rose a few mV more afterwards. The switches now open 6
counts into the hold (the column's conversions are unchanged otherwise); every column then decides
in both windows and array_x8_tt is met.

**Start level of the ramp line.** The line's level when the signal window opens differs from its
level when the reset window opens by up to 2.3 LSB at x8 and 1.4 LSB at nominal slope (array_x8
and array_streak, tt). Before the reset window the buffer returns the line from the 16-count
pre-ramp in 8 counts, and its far end keeps about a tenth of the step after 80 ns; before the
signal window it has 30 counts. The codes still agree with their predictions within 1 LSB because
the decisions come 20 or more counts into each window, by which time the line has settled, but the
row array_start_levels is open.

**Buffer noise.** The first cut of ramp_buffer makes its shift with two 24.5 kohm source
resistors in the input pair, which turns the folding branch's current noise into input noise:
row_noise reads about 347 uV at ff_hot against 15, nearly all of it from the buffer. The buffer
needs another way of making V_SHIFT; the ramp source alone meets its 11 uV share (10.0 uV at
ff_hot).

**Block first cuts.** In ramp_gen_array the VDDA input inverters drew 113 nA in sleep at ff_hot
at L 0.15 (15 pA at L 1), the mirror pfet's 1/f dominated at W 40, L 2 until it was widened, and
a plain 1:1 bench mirror on IB_RAMP alone gave 49 uV of row noise. In ramp_buffer IB_BUF leaked
102 uA backwards through a folding sink and cascode into an output clamp in sleep (fixed with a
stacked cut on the pin and an NB clamp), RC-filtered bias gates made V_SHIFT drift for
microseconds after wake-up (the filters were removed), and at ff_hot the folding cascode sat 35 mV
from triode and the shift moved 531 uV over the swing (the sinks were doubled).

**Script faults found by their tests.** array_codes.py printed the worst start-level difference
by magnitude and dropped its sign; bundle_netlist.py appended m=N after a trailing $ comment, where
SPICE ignores it. Both are mended and the tests that found them pass.

**Two ports on one flop.** With AZ1 and AZ2 equal, synthesis keeps one flop for both, and the
SPICE netlist of conv_ctrl lists AZ1 and AZ1_B twice in its port list; an instance's AZ1 and AZ2
nodes then land on one net, as the logic intends.

**Where the bundle sits on the line.** buffer_loop lumps the 512 columns' G1 networks at the middle
of the line, as the array benches lump the bundle of 504. Lumped there the buffer keeps 79 deg of
margin at 140 pF; lumped at the buffer's pin it keeps only 33 deg at 140 pF and 43 deg at 200 pF,
against 66 deg for 140 pF spread evenly along the line (block runs of buffer_loop's circuit with
the load moved). The row buffer_margin therefore reads high until the columns are spread along
the line in the bench; that bench is on the open list.
