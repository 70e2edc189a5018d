* written for the tests of the model bench's device reader: continuation lines, m and a second cell

.subckt chodroop_pre1 VIN TAP XP XN AVDD AVSS
XMIN DN GIN SM AVSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=7 nf=1
+ ad=2.03 as=2.03 m=1
XM5A DPT GA5 ST AVSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=32
XCBIAS VBIAS AVSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

.subckt chodroop_pre2 INP INN YP YN AVDD AVSS
XM1 YN_INNER INP TAIL AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=3.5 nf=1 m=1
.ends
