v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chodroop_latch: StrongARM comparator with NAND SR latch} 40 -1000 0 0 0.4 0.4 {}
T {SET_B and RESET_B drive the bottom devices of the NAND stacks, so the load on the StrongARM outputs does not depend on the held Q.} 40 480 0 0 0.25 0.25 {}
T {With the held state on the bottom devices instead, the latch repeats its last decision for 20 mV inputs.} 40 510 0 0 0.25 0.25 {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=INP}
C {ipin.sym} 60 -870 0 0 {name=p2 lab=INN}
C {ipin.sym} 60 -840 0 0 {name=p3 lab=LCLK}
C {opin.sym} 140 -810 0 0 {name=p4 lab=Q}
C {opin.sym} 140 -780 0 0 {name=p5 lab=QB}
C {iopin.sym} 60 -750 0 0 {name=p6 lab=AVDD}
C {iopin.sym} 60 -720 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -910 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -880 0 0 {name=l2 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 320 -850 0 1 {name=l3 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 320 -880 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {precharge, minimum width: 2 ns of reset is ten time constants at ss_cold} 390 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -880 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -910 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 -880 0 0 {name=l6 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 920 -850 0 1 {name=l7 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 920 -880 0 1 {name=l8 sig_type=std_logic lab=AVDD}
T {precharge, minimum width} 990 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -720 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -750 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -720 0 0 {name=l10 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 320 -690 0 1 {name=l11 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 320 -720 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {PMOS cross pair, small: it only restores the high side} 390 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -720 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -750 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 -720 0 0 {name=l14 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 920 -690 0 1 {name=l15 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 920 -720 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {PMOS cross pair} 990 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=M4
W=1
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
C {lab_pin.sym} 320 -590 0 1 {name=l17 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 280 -560 0 0 {name=l18 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 320 -530 0 1 {name=l19 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 320 -560 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {NMOS cross pair, 1 um keeps SET_B and RESET_B light} 390 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=M5
W=1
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
C {lab_pin.sym} 920 -590 0 1 {name=l21 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 880 -560 0 0 {name=l22 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 920 -530 0 1 {name=l23 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 920 -560 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {NMOS cross pair} 990 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -880 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -910 0 1 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 -880 0 0 {name=l26 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 1520 -850 0 1 {name=l27 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 1520 -880 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {precharge, minimum width} 1590 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -720 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -750 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 -720 0 0 {name=l30 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 1520 -690 0 1 {name=l31 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 1520 -720 0 1 {name=l32 sig_type=std_logic lab=AVDD}
T {precharge, minimum width} 1590 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M1
W=4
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
C {lab_pin.sym} 320 -430 0 1 {name=l33 sig_type=std_logic lab=DRAIN_P}
C {lab_pin.sym} 280 -400 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 -370 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -400 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {input pair, 4/0.15 standard Vt: less gate charge and kickback than 4/0.35 lvt at a 1.0 to 1.5 V common mode, about 14 mV offset sigma} 390 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M2
W=4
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
C {lab_pin.sym} 920 -430 0 1 {name=l37 sig_type=std_logic lab=DRAIN_N}
C {lab_pin.sym} 880 -400 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 -370 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -400 0 1 {name=l40 sig_type=std_logic lab=AVSS}
T {input pair} 990 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=M3
W=2.5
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
C {lab_pin.sym} 620 -270 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 -240 0 0 {name=l42 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 620 -210 0 1 {name=l43 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 620 -240 0 1 {name=l44 sig_type=std_logic lab=AVSS}
T {clocked tail, the largest LCLK load: 2.5 um keeps 20 mV under 0.5 ns at ss_cold} 690 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=M12
W=1.2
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
C {lab_pin.sym} 320 10 0 1 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 40 0 0 {name=l46 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 320 70 0 1 {name=l47 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 40 0 1 {name=l48 sig_type=std_logic lab=AVDD}
T {SR NAND pull-up on SET_B, sized with M15 to drive the 10 fF on Q} 390 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 10 0 1 {name=l49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 40 0 0 {name=l50 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 70 0 1 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 40 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {SR NAND hold, minimum width} 990 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M14
W=2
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
C {lab_pin.sym} 320 170 0 1 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 200 0 0 {name=l54 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 230 0 1 {name=l55 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 320 200 0 1 {name=l56 sig_type=std_logic lab=AVSS}
T {SR NAND, wide top device for the fall of Q, which waits for QB} 390 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M15
W=1.2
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
C {lab_pin.sym} 320 330 0 1 {name=l57 sig_type=std_logic lab=Q_STACK}
C {lab_pin.sym} 280 360 0 0 {name=l58 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 320 390 0 1 {name=l59 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 360 0 1 {name=l60 sig_type=std_logic lab=AVSS}
T {SET_B at the bottom of the stack, as wide as M19} 390 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 40 0 0 {name=M16
W=1.2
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
C {lab_pin.sym} 1520 10 0 1 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1480 40 0 0 {name=l62 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1520 70 0 1 {name=l63 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 40 0 1 {name=l64 sig_type=std_logic lab=AVDD}
T {SR NAND pull-up on RESET_B, as wide as M12} 1590 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 40 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 10 0 1 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2080 40 0 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 70 0 1 {name=l67 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 40 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {SR NAND hold, minimum width} 2190 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M18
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
C {lab_pin.sym} 1520 170 0 1 {name=l69 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 200 0 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 230 0 1 {name=l71 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 1520 200 0 1 {name=l72 sig_type=std_logic lab=AVSS}
T {SR NAND, QB drives only a stub} 1590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=M19
W=1.2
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
C {lab_pin.sym} 1520 330 0 1 {name=l73 sig_type=std_logic lab=QB_STACK}
C {lab_pin.sym} 1480 360 0 0 {name=l74 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1520 390 0 1 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1520 360 0 1 {name=l76 sig_type=std_logic lab=AVSS}
T {RESET_B at the bottom of the stack, as wide as M15} 1590 340 0 0 0.2 0.2 {}
