v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=CLK}
C {opin.sym} -200 -560 0 0 {name=p2 lab=PH1}
C {opin.sym} -200 -520 0 0 {name=p3 lab=PH2}
C {opin.sym} -200 -480 0 0 {name=p4 lab=RST1_B}
C {opin.sym} -200 -440 0 0 {name=p5 lab=RST2_B}
C {opin.sym} -200 -400 0 0 {name=p6 lab=LCLK}
C {opin.sym} -200 -360 0 0 {name=p7 lab=LOGIC_CLK}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=AVSS}
T {Clock split} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=1.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=AVDD}
T {small load on CLK} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1
L=0.15
W=0.6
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
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=AVSS}
T {small load on CLK} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
L=0.15
W=3.24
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
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {timer A, PH2 and RST1_B gates} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MN2
L=0.15
W=1.52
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
C {lab_pin.sym} 420 130 0 1 {name=l13 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 380 160 0 0 {name=l14 sig_type=std_logic lab=clk_in}
C {lab_pin.sym} 420 190 0 1 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 160 0 1 {name=l16 sig_type=std_logic lab=AVSS}
T {timer A, PH2 and RST1_B gates} 450 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3
L=0.15
W=4.0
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
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {timer B, PH1, RST2_B and LCLK gates} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MN3
L=0.15
W=1.5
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
C {lab_pin.sym} 820 130 0 1 {name=l21 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 780 160 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 190 0 1 {name=l23 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 160 0 1 {name=l24 sig_type=std_logic lab=AVSS}
T {timer B, PH1, RST2_B and LCLK gates} 850 150 0 0 0.2 0.2 {}
T {Gap A timer} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP4
L=0.15
W=0.8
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
C {lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=timer_a}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {precharge for the 3.5 um load} 50 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MN4
L=0.15
W=0.7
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
C {lab_pin.sym} 20 730 0 1 {name=l29 sig_type=std_logic lab=timer_a}
C {lab_pin.sym} -20 760 0 0 {name=l30 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 790 0 1 {name=l31 sig_type=std_logic lab=timer_a_tail}
C {lab_pin.sym} 20 760 0 1 {name=l32 sig_type=std_logic lab=AVSS}
T {starts the discharge} 50 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MN5
L=2.0
W=0.9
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
C {lab_pin.sym} 20 890 0 1 {name=l33 sig_type=std_logic lab=timer_a_tail}
C {lab_pin.sym} -20 920 0 0 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 950 0 1 {name=l35 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 920 0 1 {name=l36 sig_type=std_logic lab=AVSS}
T {long channel, tracks the supply; W sets the gap} 50 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP5
L=1.0
W=3.5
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
C {lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=timer_a}
C {lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=AVDD}
T {gate load sets the gap} 450 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP6
L=0.15
W=0.42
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
C {lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=timer_a_done}
C {lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=AVDD}
T {minimum pull-up, fights the detector for the whole gap} 850 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=MN6
L=0.15
W=1.5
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
C {lab_pin.sym} 820 730 0 1 {name=l45 sig_type=std_logic lab=timer_a_done}
C {lab_pin.sym} 780 760 0 0 {name=l46 sig_type=std_logic lab=timer_a}
C {lab_pin.sym} 820 790 0 1 {name=l47 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 760 0 1 {name=l48 sig_type=std_logic lab=AVSS}
T {trips near its threshold} 850 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MN7
L=0.15
W=0.6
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
C {lab_pin.sym} 1220 730 0 1 {name=l49 sig_type=std_logic lab=timer_a}
C {lab_pin.sym} 1180 760 0 0 {name=l50 sig_type=std_logic lab=timer_a_done}
C {lab_pin.sym} 1220 790 0 1 {name=l51 sig_type=std_logic lab=timer_a_hold}
C {lab_pin.sym} 1220 760 0 1 {name=l52 sig_type=std_logic lab=AVSS}
T {snaps the node once tripped} 1250 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=MN8
L=0.15
W=1.0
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
C {lab_pin.sym} 1220 890 0 1 {name=l53 sig_type=std_logic lab=timer_a_hold}
C {lab_pin.sym} 1180 920 0 0 {name=l54 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1220 950 0 1 {name=l55 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 920 0 1 {name=l56 sig_type=std_logic lab=AVSS}
T {off during precharge} 1250 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP7
L=0.15
W=1.0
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
C {lab_pin.sym} 1620 570 0 1 {name=l57 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 1580 600 0 0 {name=l58 sig_type=std_logic lab=timer_a_done}
C {lab_pin.sym} 1620 630 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 600 0 1 {name=l60 sig_type=std_logic lab=AVDD}
T {drives the smaller NOR and NAND} 1650 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=MN9
L=0.15
W=0.7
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
C {lab_pin.sym} 1620 730 0 1 {name=l61 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 1580 760 0 0 {name=l62 sig_type=std_logic lab=timer_a_done}
C {lab_pin.sym} 1620 790 0 1 {name=l63 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 760 0 1 {name=l64 sig_type=std_logic lab=AVSS}
T {drives the smaller NOR and NAND} 1650 750 0 0 0.2 0.2 {}
T {Gap B timer} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP8
L=0.15
W=0.8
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
C {lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {precharge for the 3.5 um load} 50 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MN10
L=0.15
W=0.7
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
C {lab_pin.sym} 20 1330 0 1 {name=l69 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} -20 1360 0 0 {name=l70 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 1390 0 1 {name=l71 sig_type=std_logic lab=timer_b_tail}
C {lab_pin.sym} 20 1360 0 1 {name=l72 sig_type=std_logic lab=AVSS}
T {starts the discharge} 50 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=MN11
L=2.0
W=0.86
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
C {lab_pin.sym} 20 1490 0 1 {name=l73 sig_type=std_logic lab=timer_b_tail}
C {lab_pin.sym} -20 1520 0 0 {name=l74 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 1550 0 1 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 1520 0 1 {name=l76 sig_type=std_logic lab=AVSS}
T {long channel, tracks the supply; W sets the gap} 50 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP9
L=1.0
W=3.5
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
C {lab_pin.sym} 420 1170 0 1 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 420 1230 0 1 {name=l79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1200 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {gate load sets the gap} 450 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP10
L=0.15
W=0.42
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
C {lab_pin.sym} 820 1170 0 1 {name=l81 sig_type=std_logic lab=timer_b_done}
C {lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 820 1230 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 1200 0 1 {name=l84 sig_type=std_logic lab=AVDD}
T {minimum pull-up, fights the detector for the whole gap} 850 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1360 0 0 {name=MN12
L=0.15
W=1.5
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
C {lab_pin.sym} 820 1330 0 1 {name=l85 sig_type=std_logic lab=timer_b_done}
C {lab_pin.sym} 780 1360 0 0 {name=l86 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 820 1390 0 1 {name=l87 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 1360 0 1 {name=l88 sig_type=std_logic lab=AVSS}
T {trips near its threshold} 850 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1360 0 0 {name=MN13
L=0.15
W=0.6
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
C {lab_pin.sym} 1220 1330 0 1 {name=l89 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1180 1360 0 0 {name=l90 sig_type=std_logic lab=timer_b_done}
C {lab_pin.sym} 1220 1390 0 1 {name=l91 sig_type=std_logic lab=timer_b_hold}
C {lab_pin.sym} 1220 1360 0 1 {name=l92 sig_type=std_logic lab=AVSS}
T {snaps the node once tripped} 1250 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1520 0 0 {name=MN14
L=0.15
W=1.0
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
C {lab_pin.sym} 1220 1490 0 1 {name=l93 sig_type=std_logic lab=timer_b_hold}
C {lab_pin.sym} 1180 1520 0 0 {name=l94 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1220 1550 0 1 {name=l95 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 1520 0 1 {name=l96 sig_type=std_logic lab=AVSS}
T {off during precharge} 1250 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP11
L=0.15
W=1.0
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
C {lab_pin.sym} 1620 1170 0 1 {name=l97 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 sig_type=std_logic lab=timer_b_done}
C {lab_pin.sym} 1620 1230 0 1 {name=l99 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1620 1200 0 1 {name=l100 sig_type=std_logic lab=AVDD}
T {drives the smaller NOR and NAND} 1650 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1360 0 0 {name=MN15
L=0.15
W=0.7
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
C {lab_pin.sym} 1620 1330 0 1 {name=l101 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 1580 1360 0 0 {name=l102 sig_type=std_logic lab=timer_b_done}
C {lab_pin.sym} 1620 1390 0 1 {name=l103 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1620 1360 0 1 {name=l104 sig_type=std_logic lab=AVSS}
T {drives the smaller NOR and NAND} 1650 1350 0 0 0.2 0.2 {}
T {Phases} 0 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP12
L=0.15
W=1.3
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
C {lab_pin.sym} 20 1970 0 1 {name=l105 sig_type=std_logic lab=ph1_stack}
C {lab_pin.sym} -20 2000 0 0 {name=l106 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 2030 0 1 {name=l107 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 2000 0 1 {name=l108 sig_type=std_logic lab=AVDD}
T {series pull-up starts PH1 late, just above the NAND pull-up} 50 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP13
L=0.15
W=1.3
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
C {lab_pin.sym} 20 2130 0 1 {name=l109 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} -20 2160 0 0 {name=l110 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 20 2190 0 1 {name=l111 sig_type=std_logic lab=ph1_stack}
C {lab_pin.sym} 20 2160 0 1 {name=l112 sig_type=std_logic lab=AVDD}
T {series pull-up starts PH1 late, just above the NAND pull-up} 50 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MN16
L=0.15
W=1.0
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
C {lab_pin.sym} 20 2290 0 1 {name=l113 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} -20 2320 0 0 {name=l114 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 2350 0 1 {name=l115 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 2320 0 1 {name=l116 sig_type=std_logic lab=AVSS}
T {clock ends PH1} 50 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2320 0 0 {name=MN17
L=0.15
W=0.86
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
C {lab_pin.sym} 420 2290 0 1 {name=l117 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 380 2320 0 0 {name=l118 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 420 2350 0 1 {name=l119 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 2320 0 1 {name=l120 sig_type=std_logic lab=AVSS}
T {holds PH1 off in gap A} 450 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MP14
L=0.15
W=3.5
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
C {lab_pin.sym} 820 1970 0 1 {name=l121 sig_type=std_logic lab=ph1_mid}
C {lab_pin.sym} 780 2000 0 0 {name=l122 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 820 2030 0 1 {name=l123 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 2000 0 1 {name=l124 sig_type=std_logic lab=AVDD}
T {predriver} 850 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2160 0 0 {name=MN18
L=0.15
W=1.42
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
C {lab_pin.sym} 820 2130 0 1 {name=l125 sig_type=std_logic lab=ph1_mid}
C {lab_pin.sym} 780 2160 0 0 {name=l126 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 820 2190 0 1 {name=l127 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 2160 0 1 {name=l128 sig_type=std_logic lab=AVSS}
T {predriver} 850 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MP15
L=0.15
W=17.5
nf=5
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
C {lab_pin.sym} 1220 1970 0 1 {name=l129 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1180 2000 0 0 {name=l130 sig_type=std_logic lab=ph1_mid}
C {lab_pin.sym} 1220 2030 0 1 {name=l131 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 2000 0 1 {name=l132 sig_type=std_logic lab=AVDD}
T {80 ps into 60 fF} 1250 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=MN19
L=0.15
W=4.3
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
C {lab_pin.sym} 1220 2130 0 1 {name=l133 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1180 2160 0 0 {name=l134 sig_type=std_logic lab=ph1_mid}
C {lab_pin.sym} 1220 2190 0 1 {name=l135 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 2160 0 1 {name=l136 sig_type=std_logic lab=AVSS}
T {80 ps into 60 fF} 1250 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MP16
L=0.15
W=1.55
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
C {lab_pin.sym} 1820 1970 0 1 {name=l137 sig_type=std_logic lab=ph2_stack}
C {lab_pin.sym} 1780 2000 0 0 {name=l138 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1820 2030 0 1 {name=l139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 2000 0 1 {name=l140 sig_type=std_logic lab=AVDD}
T {series pull-up starts PH2 late, scaled with its predriver} 1850 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=MP17
L=0.15
W=1.55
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
C {lab_pin.sym} 1820 2130 0 1 {name=l141 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 1780 2160 0 0 {name=l142 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 1820 2190 0 1 {name=l143 sig_type=std_logic lab=ph2_stack}
C {lab_pin.sym} 1820 2160 0 1 {name=l144 sig_type=std_logic lab=AVDD}
T {series pull-up starts PH2 late, scaled with its predriver} 1850 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2320 0 0 {name=MN20
L=0.15
W=1.1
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
C {lab_pin.sym} 1820 2290 0 1 {name=l145 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 1780 2320 0 0 {name=l146 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1820 2350 0 1 {name=l147 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1820 2320 0 1 {name=l148 sig_type=std_logic lab=AVSS}
T {clock ends PH2} 1850 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2320 0 0 {name=MN21
L=0.15
W=1.1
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
C {lab_pin.sym} 2220 2290 0 1 {name=l149 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 2180 2320 0 0 {name=l150 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 2220 2350 0 1 {name=l151 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2220 2320 0 1 {name=l152 sig_type=std_logic lab=AVSS}
T {holds PH2 off in gap B} 2250 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2000 0 0 {name=MP18
L=0.15
W=4.8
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
C {lab_pin.sym} 2620 1970 0 1 {name=l153 sig_type=std_logic lab=ph2_mid}
C {lab_pin.sym} 2580 2000 0 0 {name=l154 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 2620 2030 0 1 {name=l155 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 2000 0 1 {name=l156 sig_type=std_logic lab=AVDD}
T {predriver} 2650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2160 0 0 {name=MN22
L=0.15
W=1.52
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
C {lab_pin.sym} 2620 2130 0 1 {name=l157 sig_type=std_logic lab=ph2_mid}
C {lab_pin.sym} 2580 2160 0 0 {name=l158 sig_type=std_logic lab=ph2_pre}
C {lab_pin.sym} 2620 2190 0 1 {name=l159 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2620 2160 0 1 {name=l160 sig_type=std_logic lab=AVSS}
T {predriver} 2650 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2000 0 0 {name=MP19
L=0.15
W=20.4
nf=5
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
C {lab_pin.sym} 3020 1970 0 1 {name=l161 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2980 2000 0 0 {name=l162 sig_type=std_logic lab=ph2_mid}
C {lab_pin.sym} 3020 2030 0 1 {name=l163 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3020 2000 0 1 {name=l164 sig_type=std_logic lab=AVDD}
T {80 ps into 72 fF} 3050 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2160 0 0 {name=MN23
L=0.15
W=5.3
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
C {lab_pin.sym} 3020 2130 0 1 {name=l165 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2980 2160 0 0 {name=l166 sig_type=std_logic lab=ph2_mid}
C {lab_pin.sym} 3020 2190 0 1 {name=l167 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3020 2160 0 1 {name=l168 sig_type=std_logic lab=AVSS}
T {80 ps into 72 fF} 3050 2150 0 0 0.2 0.2 {}
T {Resets} 0 2440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MP20
L=0.15
W=1.2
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
C {lab_pin.sym} 20 2570 0 1 {name=l169 sig_type=std_logic lab=rst1_pre}
C {lab_pin.sym} -20 2600 0 0 {name=l170 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 2630 0 1 {name=l171 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 2600 0 1 {name=l172 sig_type=std_logic lab=AVDD}
T {ends the reset before the NOR starts PH1} 50 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=MP21
L=0.15
W=1.2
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
C {lab_pin.sym} 420 2570 0 1 {name=l173 sig_type=std_logic lab=rst1_pre}
C {lab_pin.sym} 380 2600 0 0 {name=l174 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 420 2630 0 1 {name=l175 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 2600 0 1 {name=l176 sig_type=std_logic lab=AVDD}
T {ends the reset before the NOR starts PH1} 450 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2760 0 0 {name=MN24
L=0.15
W=1.5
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
C {lab_pin.sym} 20 2730 0 1 {name=l177 sig_type=std_logic lab=rst1_pre}
C {lab_pin.sym} -20 2760 0 0 {name=l178 sig_type=std_logic lab=timer_a_run}
C {lab_pin.sym} 20 2790 0 1 {name=l179 sig_type=std_logic lab=rst1_stack}
C {lab_pin.sym} 20 2760 0 1 {name=l180 sig_type=std_logic lab=AVSS}
T {series pull-down starts the reset late} 50 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2920 0 0 {name=MN25
L=0.15
W=1.5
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
C {lab_pin.sym} 20 2890 0 1 {name=l181 sig_type=std_logic lab=rst1_stack}
C {lab_pin.sym} -20 2920 0 0 {name=l182 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 2950 0 1 {name=l183 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 2920 0 1 {name=l184 sig_type=std_logic lab=AVSS}
T {series pull-down starts the reset late} 50 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2600 0 0 {name=MP22
L=0.15
W=5.0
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
C {lab_pin.sym} 820 2570 0 1 {name=l185 sig_type=std_logic lab=rst1_mid}
C {lab_pin.sym} 780 2600 0 0 {name=l186 sig_type=std_logic lab=rst1_pre}
C {lab_pin.sym} 820 2630 0 1 {name=l187 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 2600 0 1 {name=l188 sig_type=std_logic lab=AVDD}
T {starts the reset 25 ps after PH2 falls at ff_hot} 850 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2760 0 0 {name=MN26
L=0.15
W=3.1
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
C {lab_pin.sym} 820 2730 0 1 {name=l189 sig_type=std_logic lab=rst1_mid}
C {lab_pin.sym} 780 2760 0 0 {name=l190 sig_type=std_logic lab=rst1_pre}
C {lab_pin.sym} 820 2790 0 1 {name=l191 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 2760 0 1 {name=l192 sig_type=std_logic lab=AVSS}
T {ends the reset 25 ps before PH1 rises at ff_hot} 850 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=MP23
L=0.15
W=31
nf=5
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
C {lab_pin.sym} 1220 2570 0 1 {name=l193 sig_type=std_logic lab=RST1_B}
C {lab_pin.sym} 1180 2600 0 0 {name=l194 sig_type=std_logic lab=rst1_mid}
C {lab_pin.sym} 1220 2630 0 1 {name=l195 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 2600 0 1 {name=l196 sig_type=std_logic lab=AVDD}
T {80 ps into 130 fF} 1250 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2760 0 0 {name=MN27
L=0.15
W=11.5
nf=2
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
C {lab_pin.sym} 1220 2730 0 1 {name=l197 sig_type=std_logic lab=RST1_B}
C {lab_pin.sym} 1180 2760 0 0 {name=l198 sig_type=std_logic lab=rst1_mid}
C {lab_pin.sym} 1220 2790 0 1 {name=l199 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 2760 0 1 {name=l200 sig_type=std_logic lab=AVSS}
T {80 ps into 130 fF} 1250 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MP24
L=0.15
W=1.46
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
C {lab_pin.sym} 1820 2570 0 1 {name=l201 sig_type=std_logic lab=rst2_pre}
C {lab_pin.sym} 1780 2600 0 0 {name=l202 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1820 2630 0 1 {name=l203 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 2600 0 1 {name=l204 sig_type=std_logic lab=AVDD}
T {ends the reset before the NOR starts PH2} 1850 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2600 0 0 {name=MP25
L=0.15
W=1.46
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
C {lab_pin.sym} 2220 2570 0 1 {name=l205 sig_type=std_logic lab=rst2_pre}
C {lab_pin.sym} 2180 2600 0 0 {name=l206 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 2220 2630 0 1 {name=l207 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2220 2600 0 1 {name=l208 sig_type=std_logic lab=AVDD}
T {ends the reset before the NOR starts PH2} 2250 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2760 0 0 {name=MN28
L=0.15
W=1.46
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
C {lab_pin.sym} 1820 2730 0 1 {name=l209 sig_type=std_logic lab=rst2_pre}
C {lab_pin.sym} 1780 2760 0 0 {name=l210 sig_type=std_logic lab=timer_b_run}
C {lab_pin.sym} 1820 2790 0 1 {name=l211 sig_type=std_logic lab=rst2_stack}
C {lab_pin.sym} 1820 2760 0 1 {name=l212 sig_type=std_logic lab=AVSS}
T {series pull-down starts the reset late} 1850 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2920 0 0 {name=MN29
L=0.15
W=1.46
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
C {lab_pin.sym} 1820 2890 0 1 {name=l213 sig_type=std_logic lab=rst2_stack}
C {lab_pin.sym} 1780 2920 0 0 {name=l214 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1820 2950 0 1 {name=l215 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1820 2920 0 1 {name=l216 sig_type=std_logic lab=AVSS}
T {series pull-down starts the reset late} 1850 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2600 0 0 {name=MP26
L=0.15
W=5.84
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
C {lab_pin.sym} 2620 2570 0 1 {name=l217 sig_type=std_logic lab=rst2_mid}
C {lab_pin.sym} 2580 2600 0 0 {name=l218 sig_type=std_logic lab=rst2_pre}
C {lab_pin.sym} 2620 2630 0 1 {name=l219 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 2600 0 1 {name=l220 sig_type=std_logic lab=AVDD}
T {starts the reset 25 ps after PH1 falls at ff_hot} 2650 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2760 0 0 {name=MN30
L=0.15
W=2.9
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
C {lab_pin.sym} 2620 2730 0 1 {name=l221 sig_type=std_logic lab=rst2_mid}
C {lab_pin.sym} 2580 2760 0 0 {name=l222 sig_type=std_logic lab=rst2_pre}
C {lab_pin.sym} 2620 2790 0 1 {name=l223 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2620 2760 0 1 {name=l224 sig_type=std_logic lab=AVSS}
T {2.9 um: the narrow end of the 3 to 5 um bin stops ff_hot} 2650 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2600 0 0 {name=MP27
L=0.15
W=39.2
nf=7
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
C {lab_pin.sym} 3020 2570 0 1 {name=l225 sig_type=std_logic lab=RST2_B}
C {lab_pin.sym} 2980 2600 0 0 {name=l226 sig_type=std_logic lab=rst2_mid}
C {lab_pin.sym} 3020 2630 0 1 {name=l227 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3020 2600 0 1 {name=l228 sig_type=std_logic lab=AVDD}
T {80 ps into 154 fF} 3050 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2760 0 0 {name=MN31
L=0.15
W=13.5
nf=3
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
C {lab_pin.sym} 3020 2730 0 1 {name=l229 sig_type=std_logic lab=RST2_B}
C {lab_pin.sym} 2980 2760 0 0 {name=l230 sig_type=std_logic lab=rst2_mid}
C {lab_pin.sym} 3020 2790 0 1 {name=l231 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3020 2760 0 1 {name=l232 sig_type=std_logic lab=AVSS}
T {80 ps into 154 fF} 3050 2750 0 0 0.2 0.2 {}
T {LCLK and LOGIC_CLK} 0 3240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MP28
L=0.15
W=2.09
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
C {lab_pin.sym} 20 3370 0 1 {name=l233 sig_type=std_logic lab=lclk_stack}
C {lab_pin.sym} -20 3400 0 0 {name=l234 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 3430 0 1 {name=l235 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 3400 0 1 {name=l236 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3560 0 0 {name=MP29
L=0.15
W=2.09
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
C {lab_pin.sym} 20 3530 0 1 {name=l237 sig_type=std_logic lab=lclk_pre}
C {lab_pin.sym} -20 3560 0 0 {name=l238 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 3590 0 1 {name=l239 sig_type=std_logic lab=lclk_stack}
C {lab_pin.sym} 20 3560 0 1 {name=l240 sig_type=std_logic lab=AVDD}
T {waits for PH2 to fall} 50 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3720 0 0 {name=MN32
L=0.15
W=0.61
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
C {lab_pin.sym} 20 3690 0 1 {name=l241 sig_type=std_logic lab=lclk_pre}
C {lab_pin.sym} -20 3720 0 0 {name=l242 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 3750 0 1 {name=l243 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 20 3720 0 1 {name=l244 sig_type=std_logic lab=AVSS}
T {falls with PH1} 50 3710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3720 0 0 {name=MN33
L=0.15
W=0.61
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
C {lab_pin.sym} 420 3690 0 1 {name=l245 sig_type=std_logic lab=lclk_pre}
C {lab_pin.sym} 380 3720 0 0 {name=l246 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 420 3750 0 1 {name=l247 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 420 3720 0 1 {name=l248 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3400 0 0 {name=MP30
L=0.15
W=7.1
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
C {lab_pin.sym} 820 3370 0 1 {name=l249 sig_type=std_logic lab=lclk_mid}
C {lab_pin.sym} 780 3400 0 0 {name=l250 sig_type=std_logic lab=lclk_pre}
C {lab_pin.sym} 820 3430 0 1 {name=l251 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 3400 0 1 {name=l252 sig_type=std_logic lab=AVDD}
T {predriver} 850 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3560 0 0 {name=MN34
L=0.15
W=2.9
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
C {lab_pin.sym} 820 3530 0 1 {name=l253 sig_type=std_logic lab=lclk_mid}
C {lab_pin.sym} 780 3560 0 0 {name=l254 sig_type=std_logic lab=lclk_pre}
C {lab_pin.sym} 820 3590 0 1 {name=l255 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 820 3560 0 1 {name=l256 sig_type=std_logic lab=AVSS}
T {2.9 um: the narrow end of the 3 to 5 um bin stops ff_hot} 850 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3400 0 0 {name=MP31
L=0.15
W=33.5
nf=7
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
C {lab_pin.sym} 1220 3370 0 1 {name=l257 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 1180 3400 0 0 {name=l258 sig_type=std_logic lab=lclk_mid}
C {lab_pin.sym} 1220 3430 0 1 {name=l259 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 3400 0 1 {name=l260 sig_type=std_logic lab=AVDD}
T {80 ps into 132 fF} 1250 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3560 0 0 {name=MN35
L=0.15
W=9.0
nf=2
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
C {lab_pin.sym} 1220 3530 0 1 {name=l261 sig_type=std_logic lab=LCLK}
C {lab_pin.sym} 1180 3560 0 0 {name=l262 sig_type=std_logic lab=lclk_mid}
C {lab_pin.sym} 1220 3590 0 1 {name=l263 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 3560 0 1 {name=l264 sig_type=std_logic lab=AVSS}
T {80 ps into 132 fF} 1250 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3400 0 0 {name=MP32
L=0.15
W=0.84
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
C {lab_pin.sym} 1820 3370 0 1 {name=l265 sig_type=std_logic lab=logic_stack}
C {lab_pin.sym} 1780 3400 0 0 {name=l266 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1820 3430 0 1 {name=l267 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1820 3400 0 1 {name=l268 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3560 0 0 {name=MP33
L=0.15
W=0.84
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
C {lab_pin.sym} 1820 3530 0 1 {name=l269 sig_type=std_logic lab=logic_pre}
C {lab_pin.sym} 1780 3560 0 0 {name=l270 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 1820 3590 0 1 {name=l271 sig_type=std_logic lab=logic_stack}
C {lab_pin.sym} 1820 3560 0 1 {name=l272 sig_type=std_logic lab=AVDD}
T {rises one stage after PH1 falls} 1850 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3720 0 0 {name=MN36
L=0.15
W=0.42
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
C {lab_pin.sym} 1820 3690 0 1 {name=l273 sig_type=std_logic lab=logic_pre}
C {lab_pin.sym} 1780 3720 0 0 {name=l274 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1820 3750 0 1 {name=l275 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1820 3720 0 1 {name=l276 sig_type=std_logic lab=AVSS}
T {falls with PH2} 1850 3710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3720 0 0 {name=MN37
L=0.15
W=0.42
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
C {lab_pin.sym} 2220 3690 0 1 {name=l277 sig_type=std_logic lab=logic_pre}
C {lab_pin.sym} 2180 3720 0 0 {name=l278 sig_type=std_logic lab=ph1_pre}
C {lab_pin.sym} 2220 3750 0 1 {name=l279 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2220 3720 0 1 {name=l280 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3400 0 0 {name=MP34
L=0.15
W=1.4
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
C {lab_pin.sym} 2620 3370 0 1 {name=l281 sig_type=std_logic lab=logic_mid}
C {lab_pin.sym} 2580 3400 0 0 {name=l282 sig_type=std_logic lab=logic_pre}
C {lab_pin.sym} 2620 3430 0 1 {name=l283 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 3400 0 1 {name=l284 sig_type=std_logic lab=AVDD}
T {predriver for a 5.5 um output} 2650 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 3560 0 0 {name=MN38
L=0.15
W=0.6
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
C {lab_pin.sym} 2620 3530 0 1 {name=l285 sig_type=std_logic lab=logic_mid}
C {lab_pin.sym} 2580 3560 0 0 {name=l286 sig_type=std_logic lab=logic_pre}
C {lab_pin.sym} 2620 3590 0 1 {name=l287 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2620 3560 0 1 {name=l288 sig_type=std_logic lab=AVSS}
T {predriver for a 5.5 um output} 2650 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3400 0 0 {name=MP35
L=0.15
W=5.5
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
C {lab_pin.sym} 3020 3370 0 1 {name=l289 sig_type=std_logic lab=LOGIC_CLK}
C {lab_pin.sym} 2980 3400 0 0 {name=l290 sig_type=std_logic lab=logic_mid}
C {lab_pin.sym} 3020 3430 0 1 {name=l291 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3020 3400 0 1 {name=l292 sig_type=std_logic lab=AVDD}
T {about 100 ps into 33 fF of wire and logic clock pins} 3050 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3560 0 0 {name=MN39
L=0.15
W=1.8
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
C {lab_pin.sym} 3020 3530 0 1 {name=l293 sig_type=std_logic lab=LOGIC_CLK}
C {lab_pin.sym} 2980 3560 0 0 {name=l294 sig_type=std_logic lab=logic_mid}
C {lab_pin.sym} 3020 3590 0 1 {name=l295 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3020 3560 0 1 {name=l296 sig_type=std_logic lab=AVSS}
T {about 100 ps into 33 fF of wire and logic clock pins} 3050 3550 0 0 0.2 0.2 {}
T {Each gap is a long-channel NMOS discharging a PMOS gate load. The load only turns on once the node has} 2000 -600 0 0 0.2 0.2 {}
T {fallen by |Vtp|, so it holds less charge at ss_cold than at ff_hot and offsets the slower gates there.} 2000 -570 0 0 0.2 0.2 {}
T {The trip point is an NMOS against a pull-up that is on only while the timer runs, so it sits near the} 2000 -510 0 0 0.2 0.2 {}
T {NMOS threshold. A CMOS inverter trips late and slowly at ss_cold, where its PMOS has little overdrive.} 2000 -480 0 0 0.2 0.2 {}
T {A reset and the phase after it are the NAND and the NOR of the same clock and timer signals, so they} 2000 -420 0 0 0.2 0.2 {}
T {exclude each other at the gates. The reset starts late through the series NMOS and the weak predriver} 2000 -390 0 0 0.2 0.2 {}
T {PMOS, and ends early through the wide NAND PMOS and the strong predriver NMOS.} 2000 -360 0 0 0.2 0.2 {}
T {LCLK waits for PH2 itself to fall, so the latches cannot start while P2 still drives its outputs.} 2000 -300 0 0 0.2 0.2 {}
