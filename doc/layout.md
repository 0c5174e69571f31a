# Comparator layout

`make layout` runs Magic on layout/comparator.tcl and writes build/gds/comparator.gds; `make
layout-png` draws doc/plots/comparator_layout.png from it. Every device comes from the kit's
generators; the script places them in rows and wires them by rule. Its sign-off configuration is
signoff/comparator.toml: Magic and KLayout DRC, LVS against build/netlist/comparator.spice,
capacitance extraction, and one row on the extracted comparator alone.

![Comparator layout](plots/comparator_layout.png)

*Drawn layout, build/gds/comparator.gds as `make layout` wrote it (not a simulation). Blue metal1,
orange metal2, teal metal3 and MIM bottom plates, grey outline nwell.*

## Floorplan

The drawing of commit a194719 is 42.1 x 195.5 um, 8227 um² (figure `comparator.area_um2` of the
LVS check in CI of that commit). From the bottom:

| row | contents | well, rail |
|---|---|---|
| R0 | sleep footers Mf1/Mf2 (two parts each), bias cut Mc1/Mc2, NB clamp, CMP hold, bias diode Mb | p-substrate, VSSA rail below |
| R1 | input pair, M1 half then M2 half, end dummies; tail M5 (6 fingers) | p-substrate tap, VSSA |
| R2 | input pair, M2 half then M1 half, end dummies; Mk, NMOS switches Mtg1n-Mtg3n and the AZM hold nfet, Mth, stage 2 NMOS | p-substrate tap, VSSA |
| CB | band-limit MIM Cband (OUT1 to VSSA) | |
| R3 | mirror M3/M4; PMOS switches Mtg1p-Mtg3p and the AZM hold pfet; clamp Mt/Md and stage 2 PMOS | three nwells: VDDV, VDDA, VDDV2 |
| R4 | sleep headers Mh1-Mh4, three parts each | nwell on VDDA, VDDA rail above |
| C0-C3 | coupling MIM units, two columns | |

Each transistor row has its sources and drains wired on one side and its gates on the other:
metal1 stubs drop onto metal2 tracks, and metal3 spines join a net's tracks across rows. The
headers sit under the VDDA rail they cut from VDDV and VDDV2, the footers over the VSSA rail they
cut from VSSV.

**Input pair.** M1 and M2 are each two halves of two 3 um fingers (W/L = 3/1.5 a finger, the
drain shared between them), cross-coupled over two rows: fingers A A B B over B B A A, so both
devices share one centroid in x and y. A one-finger dummy closes each row end, with gate, source
and drain on VSSA; LVS drops it as a shorted device.

**Coupling capacitors.** The eight 11 x 11 um units form four rows of two. By row, bottom to
top: Cpix Cm, Cm Cramp, Cramp Cm, Cm Cpix. Cpix takes the bottom left and top right corners and
Cramp the two middle rows crossed, so each pair is point-symmetric about the array's centre, and
G2's Cm units fill the other four places in a checkerboard with G1's. The code gain is Cpix over
Cramp, so a gradient across the array must not separate them: with Cramp in one column and Cpix in
the other, as drawn before, a gradient went straight into the gain, which no mismatch run sees.

The unit centres, read from build/gds/comparator.gds as `make layout` writes it (capm shapes,
KLayout), and each group's centroid:

| group | units at (x, y) in um | centroid (um) |
|---|---|---|
| Cpix | (7.70, 121.14), (28.56, 185.34) | (18.13, 153.24) |
| Cramp | (28.56, 142.54), (7.70, 163.94) | (18.13, 153.24) |
| Cm | (28.56, 121.14), (7.70, 142.54), (28.56, 163.94), (7.70, 185.34) | (18.13, 153.24) |

The spines of PIX, VSSA, G1, VSSA, G2, VSSA and RAMP run in that order in the 8 um gap between the
columns, so G1 and G2 are each shielded by VSSA. The PIX spine sits two pitches nearer G1's than
the RAMP spine does and spans all four rows, while RAMP's units sit on the middle two; the RAMP
spine therefore runs on past its last tracks by 9 um at each end (ramp_trim in the script), which
brings the extracted PIX-to-G1 and RAMP-to-G1 couplings to 23.70 and 23.65 fF. Without the run-on
they were 23.70 and 23.22 fF, and the comparator's delay spread at ff_hot rose from 2.3 to
10.7 ns (signoff sim of signoff/comparator.toml, comparator_delay, extracted, on the tree before
the run-on was added); at 12 um the RAMP side was 0.18 fF high and the spread 3.5 ns.

**Floating nodes.** G1 and G2 tracks are outermost in each channel, each between two VSSA
tracks. AZM's track is nearest its row, so its stub beside G2's in Mtg3n and Mtg3p stays short.
D1 and OUT1 are never neighbours: D1 is first and OUT1 last in a channel.

## Extraction

The table below is of the drawing of commit a194719, before the coupling capacitors moved onto one
centroid; the couplings of PIX and RAMP to G1 since then are given under Coupling capacitors.

`signoff extract signoff/comparator.toml`, capacitance only, total on each net from
build/extracted/comparator.spice (the drawing of commit a194719), against the estimated wire
loads that the schematic carried before the layout:

| net | extracted | former estimate |
|---|---|---|
| G1 | 121 fF (47 of it to PIX and RAMP) | 4 fF |
| G2 | 114 fF (104 of it to VSSA, most through the Cm plates) | 4 fF |
| D1 | 33 fF | 2 fF |
| OUT1 | 43 fF | 3 fF |
| NB | 29 fF | 3 fF |
| VDDV | 25 fF | 5 fF |
| VDDV2 | 48 fF | none |
| VSSV | 23 fF | 5 fF |

Magic reports about 12 fF between the plates of each MIM unit beside the kit's model: it adds
equally to Cpix, Cramp and Cm (about 4.7%). The couplings that matter for the CDS are small: AZM to
G2 3.2 fF, D1 to G1 4.1 fF, OUT1 to G1 1.8 fF and to G2 2.3 fF, PIX to G1 23.69 fF against RAMP to
G1 23.73 fF. AZM's 3.2 fF to G2 is why AZM is held by a pair that conducts at every corner: a
single pfet was off at ss_cold and let AZM follow OUT1, which moved G2 by 0.18 mV between the two
decisions of a nominal conversion.

## Delay variation, comparator alone

Row `delay_variation` of signoff/comparator.toml: benches/blocks/comparator_delay.sp, five
conversions at the nominal slope over pixel levels 0.4 to 1.8 V; spread of the ten delays, at
most 10 ns (the specification's delay variation).

| corner | extracted, CI of commit a194719 |
|---|---|
| tt | 1.10 ns |
| ss_cold | 3.69 ns |
| ff_hot | 0.74 ns |

The conversion that follows the largest pixel step (0.4 to 1.5 V) during auto-zero sets the
spread at ss_cold. With W 2 / W 4 auto-zero switches it decided about 20 ns late there (extracted;
10 ns on the schematic), because the gates crossed the switches' slow region near 0.9 V too
slowly; the W 4 / W 8 switches settle them within the window. Mismatch is not simulated in this
configuration; the column's own rows run the mismatch samples on the extracted comparator.

DRC (Magic full rules and the kit's KLayout deck), LVS and extraction pass; the planted fault
tests/faults/comparator_cross_wire.patch (one M1 unit's drain on OUT1) fails LVS. The whole
`signoff run signoff/comparator.toml` takes about 70 s.
