* TAIL is not in the extraction
.subckt cell CLK AVSS
C0 ap an 3e-15
C1 ap CLK 1.0e-15
C2 an CLK 1.0e-15
C5 ap op 2.0e-15
C6 an on 2.0e-15
C7 ap on 0.5e-15
C8 an op 0.5e-15
C9 ap AVSS 10.0e-15
C10 an AVSS 9.6e-15
C11 CLK AVSS 5e-15
C13 op AVSS 4e-15
C14 on AVSS 4e-15
C15 op on 1e-15
.ends cell
