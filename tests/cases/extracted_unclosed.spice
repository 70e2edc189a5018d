* a subcircuit that never ends
.subckt cell A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.42 l=0.15
