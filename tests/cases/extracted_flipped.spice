* two fingers of one device, the second written source for drain, each with a large diffusion on
* net A and a small one on net B
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.1 ps=1.0 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.5 ps=3.0 w=1 l=0.15
.ends cell
