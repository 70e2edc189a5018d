chodroop second preamplifiers, direct and interpolating, block bench

.param period={1/fs}
.param cm=1.2 dif=10m

* Interpolation test: A and B sit at +spread and -spread around a common
* point, and at common modes 10 mV apart (the neighbour allowance of P1).
.param spread=125m cm_split=10m step=2m

* phase buffers
.subckt phase_buffer in out vpwr
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* PH2 high 2.4-4.0 ns, RST2_B low 2.0-2.4 ns, LCLK high 0-2.0 ns (each buffer inverts).
* LCLK trails PH2 by 50 ps, so the latch kickback lands after the isolation switches have opened.
vph2 ph2_drive 0 PULSE({dvdd} 0 {2.4n-25p} 50p 50p {1.6n-50p} {period})
vrst2 rst2_drive 0 PULSE(0 {dvdd} {2.0n-25p} 50p 50p {0.4n-50p} {period})
vlclk lclk_drive 0 PULSE(0 {dvdd} {2.0n+25p} 50p 50p {2.0n-50p} {period})
xbuf_ph2 ph2_drive ph2 dvdd phase_buffer
xbuf_rst2 rst2_drive rst2_b dvdd phase_buffer
xbuf_lclk lclk_drive lclk dvdd phase_buffer

* Held-looking P1 outputs: at vdd in gap A, a ramp through PH1, then held.
* The reset edge is placed 0.1 ns into gap A, after the buffered PH2 has fallen.
.param ramp=1.6n hold=2.1n
vxp xp_source 0 PULSE({vdd} {cm+dif/2} 0.4n {ramp} 0.1n {hold} {period})
vxn xn_source 0 PULSE({vdd} {cm-dif/2} 0.4n {ramp} 0.1n {hold} {period})
rxp xp_source xp 1k
rxn xn_source xn 1k

.param cm_a={cm+cm_split/2} cm_b={cm-cm_split/2}
vap_high ap_high_source 0 PULSE({vdd} {cm_a+(step+spread)/2} 0.4n {ramp} 0.1n {hold} {period})
van_high an_high_source 0 PULSE({vdd} {cm_a-(step+spread)/2} 0.4n {ramp} 0.1n {hold} {period})
vbp_high bp_high_source 0 PULSE({vdd} {cm_b+(step-spread)/2} 0.4n {ramp} 0.1n {hold} {period})
vbn_high bn_high_source 0 PULSE({vdd} {cm_b-(step-spread)/2} 0.4n {ramp} 0.1n {hold} {period})
vap_low ap_low_source 0 PULSE({vdd} {cm_a+(-step+spread)/2} 0.4n {ramp} 0.1n {hold} {period})
van_low an_low_source 0 PULSE({vdd} {cm_a-(-step+spread)/2} 0.4n {ramp} 0.1n {hold} {period})
vbp_low bp_low_source 0 PULSE({vdd} {cm_b+(-step-spread)/2} 0.4n {ramp} 0.1n {hold} {period})
vbn_low bn_low_source 0 PULSE({vdd} {cm_b-(-step-spread)/2} 0.4n {ramp} 0.1n {hold} {period})
rap_high ap_high_source ap_high 1k
ran_high an_high_source an_high 1k
rbp_high bp_high_source bp_high 1k
rbn_high bn_high_source bn_high 1k
rap_low ap_low_source ap_low 1k
ran_low an_low_source an_low 1k
rbp_low bp_low_source bp_low 1k
rbn_low bn_low_source bn_low 1k

* carries the step into .control
vstep step_level 0 {step}

* devices under test, each loaded by its latch
xdirect xp xn ph2 rst2_b yp yn avdd 0 chodroop_pre2
xlatch_direct yp yn lclk q qb avdd 0 chodroop_latch

xequal xp xn xp xn ph2 rst2_b yp_equal yn_equal avdd 0 chodroop_pre2i
xlatch_equal yp_equal yn_equal lclk q_equal qb_equal avdd 0 chodroop_latch

xhigh ap_high an_high bp_high bn_high ph2 rst2_b yp_high yn_high avdd 0 chodroop_pre2i
xlatch_high yp_high yn_high lclk q_high qb_high avdd 0 chodroop_latch

xlow ap_low an_low bp_low bn_low ph2 rst2_b yp_low yn_low avdd 0 chodroop_pre2i
xlatch_low yp_low yn_low lclk q_low qb_low avdd 0 chodroop_latch

.tran 50p 12.3n

.control
save avdd step_level ph2 xp xn yp yn yp_equal yn_equal yp_high yn_high yp_low yn_low
run

* end of the third PH2
let half = v(avdd)[0]/2
let t_end = -1
meas tran t_end when v(ph2)=$&half fall=3
if t_end lt 0
  echo "no third PH2 edge"
  quit 1
end
let t_input = t_end - 200p

let xp_held = -99
let xn_held = -99
let yp_end = -99
let yn_end = -99
let yp_equal_end = -99
let yn_equal_end = -99
let yp_high_end = -99
let yn_high_end = -99
let yp_low_end = -99
let yn_low_end = -99
meas tran xp_held find v(xp) at=$&t_input
meas tran xn_held find v(xn) at=$&t_input
meas tran yp_end find v(yp) at=$&t_end
meas tran yn_end find v(yn) at=$&t_end
meas tran yp_equal_end find v(yp_equal) at=$&t_end
meas tran yn_equal_end find v(yn_equal) at=$&t_end
meas tran yp_high_end find v(yp_high) at=$&t_end
meas tran yn_high_end find v(yn_high) at=$&t_end
meas tran yp_low_end find v(yp_low) at=$&t_end
meas tran yn_low_end find v(yn_low) at=$&t_end
let failed = (xp_held lt -9) + (xn_held lt -9) + (yp_end lt -9) + (yn_end lt -9) + (yp_equal_end lt -9)
let failed = failed + (yn_equal_end lt -9) + (yp_high_end lt -9) + (yn_high_end lt -9) + (yp_low_end lt -9) + (yn_low_end lt -9)
if failed gt 0
  echo "a level measure failed"
  quit 1
end

let input_difference = xp_held - xn_held
let a2 = (yp_end - yn_end)/input_difference
let ycm_end = (yp_end + yn_end)/2
let a2i = (yp_equal_end - yn_equal_end)/input_difference
echo "a2 = $&a2"
echo "ycm_end = $&ycm_end"
echo "a2i = $&a2i"

* zero crossing by a straight line through the two offsets
let output_high = yp_high_end - yn_high_end
let output_low = yp_low_end - yn_low_end
let step = v(step_level)[0]
let crossing = -step*(output_high + output_low)/(output_high - output_low)
let interp_error_mv = abs(crossing)*1000
echo "interp_error_mv = $&interp_error_mv"
.endc

.end
