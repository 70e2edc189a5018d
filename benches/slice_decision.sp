slice_decision: direct latch decision of one slice after full-scale steps, 6 mV overdrive
* One main-branch slice on a middle tap, between the slices above and below it as in the core.
* VIN steps from the bottom of the range to 6 mV above the tap, landing half a period before a
* sampling edge, and later from the top of the range to 6 mV below it. Each figure runs from the
* sampling edge (PH1 falling at the slice's PH1 pin) to THERM_DIRECT crossing mid-rail.

.param per={1/fs} gap=0.4n edge=50p
.param tap=0.975 lsb=25m overdrive=6m
* delay of the first sampling edge after its place in the timing table, set by the first run
.param shift=0
* the up step lands half a period before the fourth sampling edge, VIN moves to the top of the
* range a quarter period after it, and the down step lands half a period before the seventh
.param t_up={3*per+shift} t_top={3.75*per+shift} t_down={6*per+shift}

.csparam tper={1/fs}
.csparam av={vdd}

* KLU and device bypass, as in the benches of the whole converter
.options klu bypass=1

* A phase buffer: two kit inverters on the digital rail, each stage scaled to its load
.subckt phase_buffer in out vpwr first=1 size=1
xp1 mid in vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult={first} m={first}
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult={first} m={first}
xp2 out mid vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult={size} m={size}
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult={size} m={size}
.ends

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Phases from 50 ps source edges, one period: gap A 0.4 ns, PH1 1.6 ns, gap B 0.4 ns, PH2 1.6 ns.
* Each reset sits inside its gap, 30 ps from the phase edges on either side, and LCLK rises just
* after the fall of PH2 and falls with PH1. The buffers are sized for edges near 80 ps and
* delays within about 15 ps of each other.
.param margin=30p lag=40p
vrst1 rst1_src 0 PULSE({dvdd} 0 {margin-edge/2} {edge} {edge} {gap-2*margin-edge} {per})
vph1 ph1_src 0 PULSE(0 {dvdd} {gap-edge/2} {edge} {edge} {per/2-gap-edge} {per})
vrst2 rst2_src 0 PULSE({dvdd} 0 {per/2+margin-edge/2} {edge} {edge} {gap-2*margin-edge} {per})
vph2 ph2_src 0 PULSE(0 {dvdd} {per/2+gap-edge/2} {edge} {edge} {per/2-gap-edge} {per})
vlclk lclk_src 0 PULSE(0 {dvdd} {lag-edge/2} {edge} {edge} {per/2-lag-edge} {per})
xbuf_rst1 rst1_src rst1_b dvdd phase_buffer first=2 size=6
xbuf_ph1 ph1_src ph1 dvdd phase_buffer first=1 size=3
xbuf_rst2 rst2_src rst2_b dvdd phase_buffer first=3 size=8
xbuf_ph2 ph2_src ph2 dvdd phase_buffer first=1 size=3
xbuf_lclk lclk_src lclk dvdd phase_buffer first=2 size=6

* The rest of each line in the converter: 40 fF of clock wire and the gates of the slices that
* this bench leaves out (five slices and ten latches), as kit MIM capacitors,
* C = 2 fF/um2 x (w+0.15)^2
xline_rst1 rst1_b 0 sky130_fd_pr__cap_mim_m3_1 W=6.32 L=6.32 MF=1 m=1
xline_ph1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1 m=1
xline_rst2 rst2_b 0 sky130_fd_pr__cap_mim_m3_1 W=7.01 L=7.01 MF=1 m=1
xline_ph2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=5.14 L=5.14 MF=1 m=1
xline_lclk lclk 0 sky130_fd_pr__cap_mim_m3_1 W=6.67 L=6.67 MF=1 m=1

* VIN through 200 ohm, on the bus that it shares with seven more P1 (about 0.3 pF with its wire)
vvin vin_src 0 PWL(0 0.8 {t_up-edge/2} 0.8 {t_up+edge/2} {tap+overdrive} {t_top-edge/2} {tap+overdrive}
+ {t_top+edge/2} 1.2 {t_down-edge/2} 1.2 {t_down+edge/2} {tap-overdrive})
rvin vin_src vin 200
xbus vin 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* Ladder taps through 370 ohm, about the Thevenin resistance of a middle tap (356 ohm at tap 7 of
* the ladder at tt), with the core's wire estimates: 5 fF on an odd tap, 10 fF on an even one.
* Taps 6 and 8 feed the trim arrays of two slices here; taps 4 and 10 also carry the trim array
* of a slice that this bench leaves out, 139 fF each.
vtap4 tap4_src 0 {tap-3*lsb}
rtap4 tap4_src tap4 370
vtap5 tap5_src 0 {tap-2*lsb}
rtap5 tap5_src tap5 370
vtap6 tap6_src 0 {tap-lsb}
rtap6 tap6_src tap6 370
vtap7 tap7_src 0 {tap}
rtap7 tap7_src tap7 370
vtap8 tap8_src 0 {tap+lsb}
rtap8 tap8_src tap8 370
vtap9 tap9_src 0 {tap+2*lsb}
rtap9 tap9_src tap9 370
vtap10 tap10_src 0 {tap+3*lsb}
rtap10 tap10_src tap10 370
xwire_tap4 tap4 0 sky130_fd_pr__cap_mim_m3_1 W=8.48 L=8.48 MF=1 m=1
xwire_tap5 tap5 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xwire_tap6 tap6 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
xwire_tap7 tap7 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xwire_tap8 tap8 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
xwire_tap9 tap9 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xwire_tap10 tap10 0 sky130_fd_pr__cap_mim_m3_1 W=8.48 L=8.48 MF=1 m=1

* tail bias: 1 uA for each of the three P1 into the diodes on the bias line, from AVDD, with
* 10 Mohm of source resistance, 1 kohm and 40 fF of wire
ibias avdd bias_src 3u
rbias_out bias_src 0 10meg
rbias_wire bias_src vbias 1k
xwire_bias vbias 0 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32 MF=1 m=1

* CAL low and trim code 32 in all three slices, static levels through 1 kohm
vcal cal_src 0 0
rcal cal_src cal 1k
vtrim_high trim_high 0 {dvdd}
vtrim_low trim_low 0 0
rt5 trim_high t5 1k
rt4 trim_low t4 1k
rt3 trim_low t3 1k
rt2 trim_low t2 1k
rt1 trim_low t1 1k
rt0 trim_low t0 1k
rt5_up trim_high t5_up 1k
rt4_up trim_low t4_up 1k
rt3_up trim_low t3_up 1k
rt2_up trim_low t2_up 1k
rt1_up trim_low t1_up 1k
rt0_up trim_low t0_up 1k
rt5_low trim_high t5_low 1k
rt4_low trim_low t4_low 1k
rt3_low trim_low t3_low 1k
rt2_low trim_low t2_low 1k
rt1_low trim_low t1_low 1k
rt0_low trim_low t0_low 1k

* the slice under test, on tap 7
xdut vin tap7 tap8 tap6 t5 t4 t3 t2 t1 t0 cal vbias xpu xnu xp xn ph1 rst1_b ph2 rst2_b lclk lclk
+ therm_direct therm_interp avdd 0 chodroop_slice

* The slice above, on tap 9, with its own VIN held at mid-scale. Its interpolating branch is
* tied off as the top slice's is in the core, so its P1 carries the same load as in the converter.
vvin_up vin_up_src 0 1.0
rvin_up vin_up_src vin_up 200
xupper vin_up tap9 tap10 tap8 t5_up t4_up t3_up t2_up t1_up t0_up cal vbias 0 0 xpu xnu ph1 rst1_b
+ ph2 rst2_b lclk 0 therm_direct_up therm_interp_up avdd 0 chodroop_slice

* The slice below, on tap 5, with its own VIN held at mid-scale. Its interpolating P2 puts its
* B half on this slice's P1, as in the core. Its own P1 lacks the half pair of the slice below it.
vvin_low vin_low_src 0 1.0
rvin_low vin_low_src vin_low 200
xlower vin_low tap5 tap6 tap4 t5_low t4_low t3_low t2_low t1_low t0_low cal vbias xp xn xp_low xn_low
+ ph1 rst1_b ph2 rst2_b lclk lclk therm_direct_low therm_interp_low avdd 0 chodroop_slice

* thermometer wire and controller input on each decision, about 5 fF
xload_direct therm_direct 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xload_interp therm_interp 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xload_direct_up therm_direct_up 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xload_interp_up therm_interp_up 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xload_direct_low therm_direct_low 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xload_interp_low therm_interp_low 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1

.control
save v(ph1) v(therm_direct)
* vectors made before the first run live in the constant plot and reach the second run
let half = av / 2
let shift = 0
let edge_up = 0
let edge_down = 0

* first run: where the first sampling edge lands at the slice's PH1 pin
let tnext = tper / 2 + 0.5n
tran 100p $&tnext
let first_edge = -1
meas tran first_edge when v(ph1)=$&half fall=1
if first_edge < 0
  echo "slice_decision: no sampling edge in the first period"
  quit 1
end
let shift = first_edge - tper / 2
alterparam shift = $&shift
reset

* second run: the up step before the fourth edge, the down step before the seventh
let edge_up = 3.5 * tper + shift
let edge_down = 6.5 * tper + shift
let tend = edge_down + tper
tran 100p $&tend

let up_at = -1
let down_at = -1
meas tran up_at when v(ph1)=$&half fall=4
meas tran down_at when v(ph1)=$&half fall=7
if up_at < 0 or down_at < 0
  echo "slice_decision: sampling edges missing"
  quit 1
end
* the steps were placed from the first edge; a moved edge means they landed elsewhere
let edge_error = abs(up_at - edge_up) + abs(down_at - edge_down)
if edge_error > 20p
  echo "slice_decision: sampling edges moved by $&edge_error s, steps misplaced"
  quit 1
end

* the decision before each step must be the opposite one, and each new one must hold
* a low level may read slightly below zero, so a missing value is marked far below it
let before_up = -99
let before_down = -99
let after_up = -99
let after_down = -99
let late_up = up_at + tper - 0.2n
let late_down = down_at + tper - 0.2n
meas tran before_up find v(therm_direct) at=$&up_at
meas tran before_down find v(therm_direct) at=$&down_at
meas tran after_up find v(therm_direct) at=$&late_up
meas tran after_down find v(therm_direct) at=$&late_down
if before_up < -9 or before_down < -9 or after_up < -9 or after_down < -9
  echo "slice_decision: decisions not read"
  quit 1
end
if before_up > half or before_down < half or after_up < half or after_down > half
  echo "slice_decision: wrong decision, $&before_up $&after_up $&before_down $&after_down V"
  quit 1
end

let rise_at = -1
let fall_at = -1
meas tran rise_at when v(therm_direct)=$&half rise=1 td=$&up_at
meas tran fall_at when v(therm_direct)=$&half fall=1 td=$&down_at
if rise_at < up_at or fall_at < down_at
  echo "slice_decision: THERM_DIRECT does not cross mid-rail after a step"
  quit 1
end
let up_ns = (rise_at - up_at) * 1e9
let down_ns = (fall_at - down_at) * 1e9
let worst = up_ns * (up_ns ge down_ns) + down_ns * (down_ns gt up_ns)
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "decision_ns = $&worst"
.endc
.end
