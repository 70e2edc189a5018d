chodroop second preamplifiers, direct and interpolating, driven by real P1 on adjacent taps

.param per={1/fs} gap=0.4n edge=50p
.param step=4m hold_offset=12m

* phase buffers, strong enough for edges near the generator's 80 ps
.subckt phase_buffer in out vpwr
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=3 m=3
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=3 m=3
.ends

* Two neighbouring slices cut from the core. Each P1 drives its direct P2, one
* half of the interpolating P2 between them, and one half of a second P2i that
* stands in for the neighbour on its other side. That second P2i has its latch
* held in reset, as the top branch of the core has, and is the hold probe.
.subckt slice_pair vin tap_lo ref_hi_lo ref_lo_lo tap_hi ref_hi_hi ref_lo_hi vbias trim5 trim4 trim3
+ trim2 trim1 trim0 cal ph1 rst1_b ph2_d rst2_d ph2_i rst2_i lclk avdd vdd_d vdd_i
xpre1_lo vin tap_lo ref_hi_lo ref_lo_lo trim5 trim4 trim3 trim2 trim1 trim0 cal ph1 rst1_b vbias
+ xp_lo xn_lo avdd 0 chodroop_pre1
xpre1_hi vin tap_hi ref_hi_hi ref_lo_hi trim5 trim4 trim3 trim2 trim1 trim0 cal ph1 rst1_b vbias
+ xp_hi xn_hi avdd 0 chodroop_pre1

xdirect_lo xp_lo xn_lo ph2_d rst2_d yp_lo yn_lo vdd_d 0 chodroop_pre2
xlatch_lo yp_lo yn_lo lclk q_lo qb_lo avdd 0 chodroop_latch
xdirect_hi xp_hi xn_hi ph2_d rst2_d yp_hi yn_hi vdd_d 0 chodroop_pre2
xlatch_hi yp_hi yn_hi lclk q_hi qb_hi avdd 0 chodroop_latch

xinterp xp_lo xn_lo xp_hi xn_hi ph2_i rst2_i yp_i yn_i vdd_i 0 chodroop_pre2i
xlatch_i yp_i yn_i lclk q_i qb_i avdd 0 chodroop_latch
xhold xp_hi xn_hi xp_lo xn_lo ph2_i rst2_i yp_h yn_h vdd_i 0 chodroop_pre2i
xlatch_h yp_h yn_h 0 q_h qb_h avdd 0 chodroop_latch

* wire estimates of the slice
cw_xp_lo xp_lo 0 9f
cw_xn_lo xn_lo 0 9f
cw_xp_hi xp_hi 0 9f
cw_xn_hi xn_hi 0 9f
cw_yp_lo yp_lo 0 2f
cw_yn_lo yn_lo 0 2f
cw_yp_hi yp_hi 0 2f
cw_yn_hi yn_hi 0 2f
cw_yp_i yp_i 0 2f
cw_yn_i yn_i 0 2f
cw_yp_h yp_h 0 2f
cw_yn_h yn_h 0 2f
.ends

* supplies. Each kind of P2 has its own supply for the energy figure.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vp2_direct vdd_d 0 {vdd}
vp2_interp vdd_i 0 {vdd}

* references and P1 bias
vrefp refp_src 0 1.2
rrefp refp_src vrefp 10
vrefn refn_src 0 0.8
rrefn refn_src vrefn 10
* 1 uA for each of the four P1 into their bias diodes, through 10 Mohm and a wire
ibias avdd bias_src 4u
rbias_out bias_src 0 10meg
rbias_wire bias_src vbias 1k
xladder vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0
+ chodroop_ladder

* trim at code 32, CAL low
vtrim5 trim5 0 {dvdd}
vtrim_low trim_low 0 0
vcal cal 0 0

* Phases, each source inverted by its buffer. A period starts with gap A
* (RST1_B low), then PH1, gap B (RST2_B low) and PH2. LCLK is high from just
* after the fall of PH2 to the start of gap B.
vrst1 rst1_src 0 PULSE({dvdd} 0 {gap-edge/2} {edge} {edge} {per-gap-edge} {per})
vph1 ph1_src 0 PULSE({dvdd} 0 {gap-edge/2} {edge} {edge} {per/2-gap-edge} {per})
vrst2 rst2_src 0 PULSE(0 {dvdd} {per/2-edge/2} {edge} {edge} {gap-edge} {per})
vph2 ph2_src 0 PULSE({dvdd} 0 {per/2+gap-edge/2} {edge} {edge} {per/2-gap-edge} {per})
vlclk lclk_src 0 PULSE(0 {dvdd} {per/2-edge/2} {edge} {edge} {per/2+25p-edge} {per})
xbuf_rst1 rst1_src rst1_b dvdd phase_buffer
xbuf_ph1 ph1_src ph1 dvdd phase_buffer
xbuf_rst2 rst2_src rst2_b dvdd phase_buffer
xbuf_ph2 ph2_src ph2 dvdd phase_buffer
xbuf_lclk lclk_src lclk dvdd phase_buffer

* carries the period into .control
vperiod period_level 0 {per}

* ammeters for the gate load of each kind of P2 (four cells on each)
vm_ph2_d ph2 ph2_d 0
vm_rst2_d rst2_b rst2_d 0
vm_ph2_i ph2 ph2_i 0
vm_rst2_i rst2_b rst2_i 0

* Inputs, one 200 ohm source for each pair of slices, stepped early in gap A.
* Conversions: 0-1 settle at the middle; 2-3 around the lower tap; 4-5 around
* the interpolated level; 6-7 around the upper tap; 8 just above the middle,
* held while 9 brings a full-scale sample; 10 repeats 3 after that step.
.param c0=0 c1=0 c2={-25m-step} c3={-25m+step} c4={-step} c5={step} c6={25m-step}
.param c7={25m+step} c8={hold_offset} c10={-25m+step}
.param low_mid=0.85 high_mid=1.15 low_far=0.35 high_far=-0.35
.param te=100p tr=50p
vin_low vin_low_src 0 PWL(0 {low_mid+c0}
+ {1*per+te} {low_mid+c0} {1*per+te+tr} {low_mid+c1} {2*per+te} {low_mid+c1} {2*per+te+tr} {low_mid+c2}
+ {3*per+te} {low_mid+c2} {3*per+te+tr} {low_mid+c3} {4*per+te} {low_mid+c3} {4*per+te+tr} {low_mid+c4}
+ {5*per+te} {low_mid+c4} {5*per+te+tr} {low_mid+c5} {6*per+te} {low_mid+c5} {6*per+te+tr} {low_mid+c6}
+ {7*per+te} {low_mid+c6} {7*per+te+tr} {low_mid+c7} {8*per+te} {low_mid+c7} {8*per+te+tr} {low_mid+c8}
+ {9*per+te} {low_mid+c8} {9*per+te+tr} {low_mid+low_far} {10*per+te} {low_mid+low_far}
+ {10*per+te+tr} {low_mid+c10})
vin_high vin_high_src 0 PWL(0 {high_mid+c0}
+ {1*per+te} {high_mid+c0} {1*per+te+tr} {high_mid+c1} {2*per+te} {high_mid+c1} {2*per+te+tr} {high_mid+c2}
+ {3*per+te} {high_mid+c2} {3*per+te+tr} {high_mid+c3} {4*per+te} {high_mid+c3} {4*per+te+tr} {high_mid+c4}
+ {5*per+te} {high_mid+c4} {5*per+te+tr} {high_mid+c5} {6*per+te} {high_mid+c5} {6*per+te+tr} {high_mid+c6}
+ {7*per+te} {high_mid+c6} {7*per+te+tr} {high_mid+c7} {8*per+te} {high_mid+c7} {8*per+te+tr} {high_mid+c8}
+ {9*per+te} {high_mid+c8} {9*per+te+tr} {high_mid+high_far} {10*per+te} {high_mid+high_far}
+ {10*per+te+tr} {high_mid+c10})
rin_low vin_low_src vin_low 200
rin_high vin_high_src vin_high 200

* slices 1-2 (taps 1 and 3) and slices 7-8 (taps 13 and 15)
xlow vin_low tap1 tap2 vrefn tap3 tap4 tap2 vbias trim5 trim_low trim_low trim_low trim_low trim_low cal
+ ph1 rst1_b ph2_d rst2_d ph2_i rst2_i lclk avdd vdd_d vdd_i slice_pair
xhigh vin_high tap13 tap14 tap12 tap15 vrefp tap14 vbias trim5 trim_low trim_low trim_low trim_low
+ trim_low cal ph1 rst1_b ph2_d rst2_d ph2_i rst2_i lclk avdd vdd_d vdd_i slice_pair

.tran 20p {12*per}

.control
save dvdd ph2 rst2_b rst1_b lclk period_level vdd_d i(vp2_direct) i(vp2_interp) i(vm_ph2_d) i(vm_rst2_d)
+ i(vm_ph2_i) i(vm_rst2_i)
save xlow.xp_lo xlow.xn_lo xlow.xp_hi xlow.xn_hi xlow.yp_lo xlow.yn_lo xlow.yp_hi xlow.yn_hi
+ xlow.yp_i xlow.yn_i xlow.yp_h xlow.yn_h
save xhigh.xp_lo xhigh.xn_lo xhigh.xp_hi xhigh.xn_hi xhigh.yp_lo xhigh.yn_lo xhigh.yp_hi xhigh.yn_hi
+ xhigh.yp_i xhigh.yn_i xhigh.yp_h xhigh.yn_h

* Vectors made before the run live in the constant plot and stay visible
* after linearize, so the edge times are copied into these.
let e_ph2_fall = -1
let e_ph2_rise = -1
let e_rst2_rise = -1
let e_rst1_rise = -1
let e_lclk_rise = -1
run

* edges of the first period
let half = v(dvdd)[0]/2
meas tran t_ph2_fall when v(ph2)=$&half fall=1
meas tran t_ph2_rise when v(ph2)=$&half rise=1
meas tran t_rst2_rise when v(rst2_b)=$&half rise=1
meas tran t_rst1_rise when v(rst1_b)=$&half rise=1
meas tran t_lclk_rise when v(lclk)=$&half rise=1 td=2n
let e_ph2_fall = t_ph2_fall
let e_ph2_rise = t_ph2_rise
let e_rst2_rise = t_rst2_rise
let e_rst1_rise = t_rst1_rise
let e_lclk_rise = t_lclk_rise
let missing = (e_ph2_fall lt 0) + (e_ph2_rise lt 0) + (e_rst2_rise lt 0) + (e_rst1_rise lt 0) + (e_lclk_rise lt 0)
if missing gt 0
  echo "a phase edge is missing"
  quit 1
end

* uniform grid, read by index
linearize
let dt = time[1] - time[0]
let per = v(period_level)[0]
let vdd_level = v(vdd_d)[0]
let vin_step = 4m

* Per conversion n (0-10): outputs just before PH2 falls, ahead of the latch
* kickback; P2 inputs in gap B, as P1 hands them over; what is left of the
* last output difference as PH2 starts. The low pair fills 0-10, the high
* pair 11-21.
let out_lo = vector(22)*0
let out_hi = vector(22)*0
let out_i = vector(22)*0
let out_h = vector(22)*0
let in_lo = vector(22)*0
let in_hi = vector(22)*0
let cm_lo = vector(22)*0
let ycm_lo = vector(22)*0
let residue_lo = vector(22)*0
let hold_end = vector(2)*0
let hold_eval = vector(2)*0
let g = 0
foreach pair xlow xhigh
  let n = 0
  while n lt 11
    let k = floor((e_ph2_fall + n*per - 20p)/dt + 0.5)
    let r = floor((e_ph2_rise + n*per - 20p)/dt + 0.5)
    let m = floor((e_ph2_rise + n*per - 200p)/dt + 0.5)
    let j = 11*g + n
    let out_lo[j] = v({$pair}.yp_lo)[k] - v({$pair}.yn_lo)[k]
    let out_hi[j] = v({$pair}.yp_hi)[k] - v({$pair}.yn_hi)[k]
    let out_i[j] = v({$pair}.yp_i)[k] - v({$pair}.yn_i)[k]
    let out_h[j] = v({$pair}.yp_h)[k] - v({$pair}.yn_h)[k]
    let in_lo[j] = v({$pair}.xp_lo)[m] - v({$pair}.xn_lo)[m]
    let in_hi[j] = v({$pair}.xp_hi)[m] - v({$pair}.xn_hi)[m]
    let cm_lo[j] = (v({$pair}.xp_lo)[m] + v({$pair}.xn_lo)[m])/2
    let ycm_lo[j] = (v({$pair}.yp_lo)[k] + v({$pair}.yn_lo)[k])/2
    let residue_lo[j] = v({$pair}.yp_lo)[r] - v({$pair}.yn_lo)[r]
    let n = n + 1
  end

* Hold probe: conversion 8 as PH2 falls, at the rise of LCLK and at the end
* of the following gap A, while conversion 9 brings a full-scale sample.
  let k = floor((e_ph2_fall + 8*per + 20p)/dt + 0.5)
  let k_eval = floor((e_lclk_rise + 8*per)/dt + 0.5)
  let k_end = floor((e_rst1_rise + 9*per)/dt + 0.5)
  let held = v({$pair}.yp_h)[k] - v({$pair}.yn_h)[k]
  echo "held_v = $&held"
  if abs(held) lt 10m
    echo "hold probe holds too little to judge"
    quit 1
  end
  let hold_eval[g] = (v({$pair}.yp_h)[k_eval] - v({$pair}.yn_h)[k_eval])/held
  let hold_end[g] = (v({$pair}.yp_h)[k_end] - v({$pair}.yn_h)[k_end])/held
  let g = g + 1
end

* Thresholds at VIN, each from the two conversions either side of it
let vin_at = vector(11)*0
let vin_at[2] = -25m - vin_step
let vin_at[3] = -25m + vin_step
let vin_at[4] = -vin_step
let vin_at[5] = vin_step
let vin_at[6] = 25m - vin_step
let vin_at[7] = 25m + vin_step
let interp_error = vector(2)*0
let gain_direct = vector(2)*0
let gain_interp = vector(2)*0
let gain_pre1 = vector(2)*0
let offset_direct = vector(2)*0
let offset_interp = vector(2)*0
let memory = vector(2)*0
let g = 0
while g lt 2
  let b = 11*g
  let t_lo = vin_at[2] - out_lo[b+2]*(vin_at[3] - vin_at[2])/(out_lo[b+3] - out_lo[b+2])
  let t_i = vin_at[4] - out_i[b+4]*(vin_at[5] - vin_at[4])/(out_i[b+5] - out_i[b+4])
  let t_hi = vin_at[6] - out_hi[b+6]*(vin_at[7] - vin_at[6])/(out_hi[b+7] - out_hi[b+6])
  let interp_error[g] = abs(t_i - (t_lo + t_hi)/2)
  let gain_direct[g] = (out_lo[b+3] - out_lo[b+2])/(in_lo[b+3] - in_lo[b+2])
  let gain_pre1[g] = (in_lo[b+3] - in_lo[b+2])/(vin_at[3] - vin_at[2])
  let mid_4 = (in_lo[b+4] + in_hi[b+4])/2
  let mid_5 = (in_lo[b+5] + in_hi[b+5])/2
  let gain_interp[g] = (out_i[b+5] - out_i[b+4])/(mid_5 - mid_4)
  let offset_direct[g] = in_lo[b+2] - out_lo[b+2]/gain_direct[g]
  let offset_interp[g] = mid_4 - out_i[b+4]/gain_interp[g]
  let memory[g] = abs(residue_lo[b+10]/gain_direct[g])
  let g = g + 1
end

* P2 supply energy over conversions 2-7, four cells of each kind
let k_from = floor((e_ph2_fall + per)/dt + 0.5)
let k_to = floor((e_ph2_fall + 7*per)/dt + 0.5)
let i_direct = -i(vp2_direct)
let i_interp = -i(vp2_interp)
let seg_direct = i_direct[k_from,k_to]
let seg_interp = i_interp[k_from,k_to]
let energy_fj = vdd_level*mean(seg_direct)*length(seg_direct)*dt/6/4*1e15
let energy_interp_fj = vdd_level*mean(seg_interp)*length(seg_interp)*dt/6/4*1e15

* gate charge on the rising PH2 and RST2_B edges of conversion 3
let k_ph2 = floor((e_ph2_rise + 3*per - 150p)/dt + 0.5)
let k_rst2 = floor((e_rst2_rise + 3*per - 150p)/dt + 0.5)
let span = floor(400p/dt)
let k_ph2_end = k_ph2 + span
let k_rst2_end = k_rst2 + span
let q_ph2_d = i(vm_ph2_d)
let q_rst2_d = i(vm_rst2_d)
let q_ph2_i = i(vm_ph2_i)
let q_rst2_i = i(vm_rst2_i)
let seg_ph2_d = q_ph2_d[k_ph2,k_ph2_end]
let seg_rst2_d = q_rst2_d[k_rst2,k_rst2_end]
let seg_ph2_i = q_ph2_i[k_ph2,k_ph2_end]
let seg_rst2_i = q_rst2_i[k_rst2,k_rst2_end]
let ph2_load_ff = mean(seg_ph2_d)*length(seg_ph2_d)*dt/vdd_level/4*1e15
let rst2_load_ff = mean(seg_rst2_d)*length(seg_rst2_d)*dt/vdd_level/4*1e15
let ph2_load_interp_ff = mean(seg_ph2_i)*length(seg_ph2_i)*dt/vdd_level/4*1e15
let rst2_load_interp_ff = mean(seg_rst2_i)*length(seg_rst2_i)*dt/vdd_level/4*1e15

let a1 = vecmin(gain_pre1)
let a2 = vecmin(gain_direct)
let a2i = vecmin(gain_interp)
let interp_error_mv = 1000*vecmax(interp_error)
let interp_error_low_mv = 1000*interp_error[0]
let interp_error_high_mv = 1000*interp_error[1]
let offset_direct_mv = 1000*offset_direct[0]
let offset_interp_mv = 1000*offset_interp[0]
let memory_mv = 1000*vecmax(memory)
let hold_ratio_eval = vecmin(hold_eval)
let hold_ratio_min = vecmin(hold_end)
let xcm_low = cm_lo[3]
let xcm_high = cm_lo[14]
let ycm_low = ycm_lo[3]
let ycm_high = ycm_lo[14]
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a2i = $&a2i"
echo "xcm_low = $&xcm_low"
echo "xcm_high = $&xcm_high"
echo "ycm_low = $&ycm_low"
echo "ycm_high = $&ycm_high"
echo "interp_error_mv = $&interp_error_mv"
echo "interp_error_low_mv = $&interp_error_low_mv"
echo "interp_error_high_mv = $&interp_error_high_mv"
echo "offset_direct_mv = $&offset_direct_mv"
echo "offset_interp_mv = $&offset_interp_mv"
echo "memory_mv = $&memory_mv"
echo "hold_ratio_eval = $&hold_ratio_eval"
echo "hold_ratio_min = $&hold_ratio_min"
echo "energy_fj = $&energy_fj"
echo "energy_interp_fj = $&energy_interp_fj"
echo "ph2_load_ff = $&ph2_load_ff"
echo "rst2_load_ff = $&rst2_load_ff"
echo "ph2_load_interp_ff = $&ph2_load_interp_ff"
echo "rst2_load_interp_ff = $&rst2_load_interp_ff"
.endc

.end
