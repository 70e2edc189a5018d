* three fingers of one device, one of them written drain for source, a wider device on the same
* nets, a capacitor and a MIM that must pass through
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.42 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.0 as=0.4 ps=4.0 w=0.42 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.3 ps=3.0 w=0.42 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.84 l=0.15
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.6 w=2.6
C0 A B 1.5e-15
.ends cell
