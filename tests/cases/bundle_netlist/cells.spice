* column cells for the bundle tests: one good cell and the cases the bundle must refuse

* another cell before the one bundled: left out of the bundle
.subckt ahead A B
XMa A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends ahead

* input pair, tail source and sampling capacitor
.subckt cell INP INM OUTP OUTM
+ VDD VSS
* pair: 2 um for 1/f noise, 0.5 um long for matching
XM1 OUTM INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 OUTP INM tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 10 uA sets the pair's gm
Itail tail VSS 10u
* sampling capacitor, 2.5 fF of wire
Cs OUTP OUTM 2.5f
.ends cell

* a device already at one copy
.subckt cell_m1 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1 nf=1
.ends cell_m1

* a device already at two copies
.subckt cell_m2 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
.ends cell_m2

* a resistor, which a bundle cannot scale
.subckt cell_res A B
XM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15
R1 A B 10k
.ends cell_res

* an instance of a cell of the project, not of the kit
.subckt cell_sub A B
XM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15
X2 A B ahead
.ends cell_sub

* a trailing comment on a device line
.subckt cell_comment D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 $ one finger
.ends cell_comment
