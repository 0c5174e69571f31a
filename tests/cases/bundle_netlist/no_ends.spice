* a cell cut short: no .ends
.subckt cell A B
XM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15
Cs A B 2.5f
