v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chodroop_pre2i: interpolating second preamplifier} 40 -1000 0 0 0.4 0.4 {}
T {Each half has its own tail. With a shared tail, neighbours at different common modes would steer the current and move the interpolated threshold.} 40 20 0 0 0.25 0.25 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=INP_A}
C {ipin.sym} 60 -870 0 0 {name=p2 lab=INN_A}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=INP_B}
C {ipin.sym} 60 -810 0 0 {name=p4 lab=INN_B}
C {ipin.sym} 60 -780 0 0 {name=p5 lab=PH2}
C {ipin.sym} 60 -750 0 0 {name=p6 lab=RST2_B}
C {opin.sym} 140 -720 0 0 {name=p7 lab=YP}
C {opin.sym} 140 -690 0 0 {name=p8 lab=YN}
C {iopin.sym} 60 -660 0 0 {name=p9 lab=AVDD}
C {iopin.sym} 60 -630 0 0 {name=p10 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -720 0 0 {name=M7
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -750 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -720 0 0 {name=l2 sig_type=std_logic lab=RST2_B}
C {lab_pin.sym} 320 -690 0 1 {name=l3 sig_type=std_logic lab=YP}
C {lab_pin.sym} 320 -720 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {reset, as in the direct P2} 390 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -720 0 0 {name=M8
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -750 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 -720 0 0 {name=l6 sig_type=std_logic lab=RST2_B}
C {lab_pin.sym} 920 -690 0 1 {name=l7 sig_type=std_logic lab=YN}
C {lab_pin.sym} 920 -720 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {reset} 990 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -720 0 0 {name=C1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -750 0 0 {name=l9 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1500 -690 0 0 {name=l10 sig_type=std_logic lab=AVSS}
T {hold cap, as in the direct P2} 1540 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -560 0 0 {name=C2 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -590 0 0 {name=l11 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1500 -530 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {hold cap, as in the direct P2} 1540 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=M5
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -590 0 1 {name=l13 sig_type=std_logic lab=YP}
C {lab_pin.sym} 280 -560 0 0 {name=l14 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -530 0 1 {name=l15 sig_type=std_logic lab=YP_INNER}
C {lab_pin.sym} 320 -560 0 1 {name=l16 sig_type=std_logic lab=AVSS}
T {drain isolation} 390 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=M6
W=0.6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -590 0 1 {name=l17 sig_type=std_logic lab=YN}
C {lab_pin.sym} 880 -560 0 0 {name=l18 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 920 -530 0 1 {name=l19 sig_type=std_logic lab=YN_INNER}
C {lab_pin.sym} 920 -560 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {drain isolation} 990 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M2
W=1.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l21 sig_type=std_logic lab=YP_INNER}
C {lab_pin.sym} 280 -400 0 0 {name=l22 sig_type=std_logic lab=INN_A}
C {lab_pin.sym} 320 -370 0 1 {name=l23 sig_type=std_logic lab=TAIL_A}
C {lab_pin.sym} 320 -400 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {half pair A, half the direct width} 390 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M1
W=1.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 1 {name=l25 sig_type=std_logic lab=YN_INNER}
C {lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=INP_A}
C {lab_pin.sym} 920 -370 0 1 {name=l27 sig_type=std_logic lab=TAIL_A}
C {lab_pin.sym} 920 -400 0 1 {name=l28 sig_type=std_logic lab=AVSS}
T {half pair A} 990 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M4
W=1.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 1 {name=l29 sig_type=std_logic lab=YP_INNER}
C {lab_pin.sym} 280 -240 0 0 {name=l30 sig_type=std_logic lab=INN_B}
C {lab_pin.sym} 320 -210 0 1 {name=l31 sig_type=std_logic lab=TAIL_B}
C {lab_pin.sym} 320 -240 0 1 {name=l32 sig_type=std_logic lab=AVSS}
T {half pair B} 390 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M3
W=1.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 1 {name=l33 sig_type=std_logic lab=YN_INNER}
C {lab_pin.sym} 880 -240 0 0 {name=l34 sig_type=std_logic lab=INP_B}
C {lab_pin.sym} 920 -210 0 1 {name=l35 sig_type=std_logic lab=TAIL_B}
C {lab_pin.sym} 920 -240 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {half pair B} 990 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M9
W=0.42
L=4.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -110 0 1 {name=l37 sig_type=std_logic lab=TAIL_A}
C {lab_pin.sym} 280 -80 0 0 {name=l38 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 320 -50 0 1 {name=l39 sig_type=std_logic lab=TAIL_SW}
C {lab_pin.sym} 320 -80 0 1 {name=l40 sig_type=std_logic lab=AVSS}
T {tail A, same device as a direct P2 tail half} 390 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=M10
W=0.42
L=4.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -110 0 1 {name=l41 sig_type=std_logic lab=TAIL_B}
C {lab_pin.sym} 880 -80 0 0 {name=l42 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 920 -50 0 1 {name=l43 sig_type=std_logic lab=TAIL_SW}
C {lab_pin.sym} 920 -80 0 1 {name=l44 sig_type=std_logic lab=AVSS}
T {tail B} 990 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 50 0 1 {name=m11_d sig_type=std_logic lab=TAIL_SW}
C {lab_pin.sym} 280 80 0 0 {name=m11_g sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 110 0 1 {name=m11_s sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 80 0 1 {name=m11_b sig_type=std_logic lab=AVSS}
T {one switch under both tails; the tails stay apart above it, so the halves do not steer each other} 390 60 0 0 0.2 0.2 {}
