* AN couples 0.3 fF more to ON than AP to OP, totals balanced
.subckt cell CLK AVSS
C0 ap an 3e-15
C1 ap CLK 1.0e-15
C2 an CLK 1.0e-15
C3 ap tail 0.5e-15
C4 an tail 0.65e-15
C5 ap op 2.0e-15
C6 an on 2.3e-15
C7 ap on 0.5e-15
C8 an op 0.5e-15
C9 ap AVSS 10.0e-15
C10 an AVSS 9.6e-15
C11 CLK AVSS 5e-15
C12 tail AVSS 2e-15
C13 op AVSS 4.3e-15
C14 on AVSS 4e-15
C15 op on 1e-15
X0 op ap tail AVSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 on an tail AVSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
.ends cell
