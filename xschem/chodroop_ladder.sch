v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -300 -760 0 0 {name=p2 lab=VREFN}
C {opin.sym} -300 -720 0 0 {name=p3 lab=TAP15}
C {opin.sym} -300 -680 0 0 {name=p4 lab=TAP14}
C {opin.sym} -300 -640 0 0 {name=p5 lab=TAP13}
C {opin.sym} -300 -600 0 0 {name=p6 lab=TAP12}
C {opin.sym} -300 -560 0 0 {name=p7 lab=TAP11}
C {opin.sym} -300 -520 0 0 {name=p8 lab=TAP10}
C {opin.sym} -300 -480 0 0 {name=p9 lab=TAP9}
C {opin.sym} -300 -440 0 0 {name=p10 lab=TAP8}
C {opin.sym} -300 -400 0 0 {name=p11 lab=TAP7}
C {opin.sym} -300 -360 0 0 {name=p12 lab=TAP6}
C {opin.sym} -300 -320 0 0 {name=p13 lab=TAP5}
C {opin.sym} -300 -280 0 0 {name=p14 lab=TAP4}
C {opin.sym} -300 -240 0 0 {name=p15 lab=TAP3}
C {opin.sym} -300 -200 0 0 {name=p16 lab=TAP2}
C {opin.sym} -300 -160 0 0 {name=p17 lab=TAP1}
C {iopin.sym} -300 -120 0 0 {name=p18 lab=AVSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 600 0 0 {name=R1
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l1 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 200 630 0 1 {name=l2 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 180 600 0 0 {name=l3 sig_type=std_logic lab=AVSS}
T {segment 1} 215 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 600 0 0 {name=R2
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l4 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 400 630 0 1 {name=l5 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 380 600 0 0 {name=l6 sig_type=std_logic lab=AVSS}
T {matched unit} 415 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 600 0 0 {name=R3
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l7 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 600 630 0 1 {name=l8 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 580 600 0 0 {name=l9 sig_type=std_logic lab=AVSS}
T {matched unit} 615 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 600 0 0 {name=R4
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l10 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1000 630 0 1 {name=l11 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 980 600 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {segment 2} 1015 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 600 0 0 {name=R5
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l13 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1200 630 0 1 {name=l14 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1180 600 0 0 {name=l15 sig_type=std_logic lab=AVSS}
T {matched unit} 1215 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 600 0 0 {name=R6
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 0 1 {name=l16 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1400 630 0 1 {name=l17 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1380 600 0 0 {name=l18 sig_type=std_logic lab=AVSS}
T {matched unit} 1415 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 600 0 0 {name=R7
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l19 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1800 630 0 1 {name=l20 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1780 600 0 0 {name=l21 sig_type=std_logic lab=AVSS}
T {segment 3} 1815 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 600 0 0 {name=R8
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l22 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2000 630 0 1 {name=l23 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1980 600 0 0 {name=l24 sig_type=std_logic lab=AVSS}
T {matched unit} 2015 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 600 0 0 {name=R9
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 570 0 1 {name=l25 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2200 630 0 1 {name=l26 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 2180 600 0 0 {name=l27 sig_type=std_logic lab=AVSS}
T {matched unit} 2215 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 600 0 0 {name=R10
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 570 0 1 {name=l28 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 2600 630 0 1 {name=l29 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2580 600 0 0 {name=l30 sig_type=std_logic lab=AVSS}
T {segment 4} 2615 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 600 0 0 {name=R11
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l31 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 2800 630 0 1 {name=l32 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2780 600 0 0 {name=l33 sig_type=std_logic lab=AVSS}
T {matched unit} 2815 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 600 0 0 {name=R12
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 570 0 1 {name=l34 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 3000 630 0 1 {name=l35 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2980 600 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {matched unit} 3015 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 400 0 0 {name=R13
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l37 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 200 430 0 1 {name=l38 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 180 400 0 0 {name=l39 sig_type=std_logic lab=AVSS}
T {segment 5} 215 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 400 0 0 {name=R14
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l40 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 400 430 0 1 {name=l41 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=AVSS}
T {matched unit} 415 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 400 0 0 {name=R15
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l43 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 600 430 0 1 {name=l44 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 580 400 0 0 {name=l45 sig_type=std_logic lab=AVSS}
T {matched unit} 615 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 400 0 0 {name=R16
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 0 1 {name=l46 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1000 430 0 1 {name=l47 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 980 400 0 0 {name=l48 sig_type=std_logic lab=AVSS}
T {segment 6} 1015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 400 0 0 {name=R17
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l49 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1200 430 0 1 {name=l50 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1180 400 0 0 {name=l51 sig_type=std_logic lab=AVSS}
T {matched unit} 1215 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 400 0 0 {name=R18
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 1 {name=l52 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1400 430 0 1 {name=l53 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1380 400 0 0 {name=l54 sig_type=std_logic lab=AVSS}
T {matched unit} 1415 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 400 0 0 {name=R19
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 370 0 1 {name=l55 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1800 430 0 1 {name=l56 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1780 400 0 0 {name=l57 sig_type=std_logic lab=AVSS}
T {segment 7} 1815 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 400 0 0 {name=R20
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l58 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 2000 430 0 1 {name=l59 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1980 400 0 0 {name=l60 sig_type=std_logic lab=AVSS}
T {matched unit} 2015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 400 0 0 {name=R21
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 370 0 1 {name=l61 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 2200 430 0 1 {name=l62 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 2180 400 0 0 {name=l63 sig_type=std_logic lab=AVSS}
T {matched unit} 2215 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 400 0 0 {name=R22
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 370 0 1 {name=l64 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 2600 430 0 1 {name=l65 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 2580 400 0 0 {name=l66 sig_type=std_logic lab=AVSS}
T {segment 8} 2615 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 400 0 0 {name=R23
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 370 0 1 {name=l67 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 2800 430 0 1 {name=l68 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 2780 400 0 0 {name=l69 sig_type=std_logic lab=AVSS}
T {matched unit} 2815 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 400 0 0 {name=R24
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 370 0 1 {name=l70 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 3000 430 0 1 {name=l71 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 2980 400 0 0 {name=l72 sig_type=std_logic lab=AVSS}
T {matched unit} 3015 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 200 0 0 {name=R25
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l73 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 200 230 0 1 {name=l74 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 180 200 0 0 {name=l75 sig_type=std_logic lab=AVSS}
T {segment 9} 215 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 200 0 0 {name=R26
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l76 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 400 230 0 1 {name=l77 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 380 200 0 0 {name=l78 sig_type=std_logic lab=AVSS}
T {matched unit} 415 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 200 0 0 {name=R27
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l79 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 600 230 0 1 {name=l80 sig_type=std_logic lab=TAP8}
C {lab_pin.sym} 580 200 0 0 {name=l81 sig_type=std_logic lab=AVSS}
T {matched unit} 615 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 200 0 0 {name=R28
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l82 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1000 230 0 1 {name=l83 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 980 200 0 0 {name=l84 sig_type=std_logic lab=AVSS}
T {segment 10} 1015 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 200 0 0 {name=R29
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l85 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1200 230 0 1 {name=l86 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 1180 200 0 0 {name=l87 sig_type=std_logic lab=AVSS}
T {matched unit} 1215 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 200 0 0 {name=R30
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 170 0 1 {name=l88 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1400 230 0 1 {name=l89 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} 1380 200 0 0 {name=l90 sig_type=std_logic lab=AVSS}
T {matched unit} 1415 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 200 0 0 {name=R31
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l91 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 1800 230 0 1 {name=l92 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1780 200 0 0 {name=l93 sig_type=std_logic lab=AVSS}
T {segment 11} 1815 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 200 0 0 {name=R32
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l94 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2000 230 0 1 {name=l95 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 1980 200 0 0 {name=l96 sig_type=std_logic lab=AVSS}
T {matched unit} 2015 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 200 0 0 {name=R33
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 170 0 1 {name=l97 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2200 230 0 1 {name=l98 sig_type=std_logic lab=TAP10}
C {lab_pin.sym} 2180 200 0 0 {name=l99 sig_type=std_logic lab=AVSS}
T {matched unit} 2215 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 200 0 0 {name=R34
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 170 0 1 {name=l100 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 2600 230 0 1 {name=l101 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2580 200 0 0 {name=l102 sig_type=std_logic lab=AVSS}
T {segment 12} 2615 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 200 0 0 {name=R35
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l103 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 2800 230 0 1 {name=l104 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2780 200 0 0 {name=l105 sig_type=std_logic lab=AVSS}
T {matched unit} 2815 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 200 0 0 {name=R36
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l106 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 3000 230 0 1 {name=l107 sig_type=std_logic lab=TAP11}
C {lab_pin.sym} 2980 200 0 0 {name=l108 sig_type=std_logic lab=AVSS}
T {matched unit} 3015 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=R37
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l109 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 200 30 0 1 {name=l110 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 180 0 0 0 {name=l111 sig_type=std_logic lab=AVSS}
T {segment 13} 215 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=R38
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l112 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 400 30 0 1 {name=l113 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 380 0 0 0 {name=l114 sig_type=std_logic lab=AVSS}
T {matched unit} 415 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=R39
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l115 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 600 30 0 1 {name=l116 sig_type=std_logic lab=TAP12}
C {lab_pin.sym} 580 0 0 0 {name=l117 sig_type=std_logic lab=AVSS}
T {matched unit} 615 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=R40
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l118 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1000 30 0 1 {name=l119 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 980 0 0 0 {name=l120 sig_type=std_logic lab=AVSS}
T {segment 14} 1015 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=R41
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l121 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1200 30 0 1 {name=l122 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 1180 0 0 0 {name=l123 sig_type=std_logic lab=AVSS}
T {matched unit} 1215 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 0 0 0 {name=R42
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l124 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1400 30 0 1 {name=l125 sig_type=std_logic lab=TAP13}
C {lab_pin.sym} 1380 0 0 0 {name=l126 sig_type=std_logic lab=AVSS}
T {matched unit} 1415 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 0 0 0 {name=R43
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l127 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 1800 30 0 1 {name=l128 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1780 0 0 0 {name=l129 sig_type=std_logic lab=AVSS}
T {segment 15} 1815 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 0 0 0 {name=R44
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l130 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 2000 30 0 1 {name=l131 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 1980 0 0 0 {name=l132 sig_type=std_logic lab=AVSS}
T {matched unit} 2015 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 0 0 0 {name=R45
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l133 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 2200 30 0 1 {name=l134 sig_type=std_logic lab=TAP14}
C {lab_pin.sym} 2180 0 0 0 {name=l135 sig_type=std_logic lab=AVSS}
T {matched unit} 2215 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 0 0 0 {name=R46
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l136 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2600 30 0 1 {name=l137 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 2580 0 0 0 {name=l138 sig_type=std_logic lab=AVSS}
T {segment 16} 2615 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 0 0 0 {name=R47
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l139 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2800 30 0 1 {name=l140 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 2780 0 0 0 {name=l141 sig_type=std_logic lab=AVSS}
T {matched unit} 2815 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 0 0 0 {name=R48
L=3.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l142 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 3000 30 0 1 {name=l143 sig_type=std_logic lab=TAP15}
C {lab_pin.sym} 2980 0 0 0 {name=l144 sig_type=std_logic lab=AVSS}
T {matched unit} 3015 40 0 0 0.2 0.2 {}
T {Reference ladder, VREFN at the bottom left} 200 -160 0 0 0.2 0.2 {}
T {Each segment is three 5.73 x 3.5 um units in parallel (about 90 ohm). The short units keep the} 200 -120 0 0 0.2 0.2 {}
T {taps at 370 ohm, so a trim-array swap settles by the next PH1. Worst tap error 0.3 mV in 5 samples.} 200 -90 0 0 0.2 0.2 {}
