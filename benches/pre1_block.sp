chodroop P1 block testbench

.param tap=0.975 voff=0 code=32 cal=0 slope=0 holdramp=0 pre=0
.param tper={1/fs}
.param tdel=0.4n
* the third PH1 is the measured one: it rises at trise and falls near tfall
.param trise={tdel+2*tper}
.param tfall={trise+1.6n}
.param tramp={tfall-trise+0.2n}

* gear keeps the supply current free of trapezoidal ringing for the energy figure
.options method=gear

* phase buffers, kit inverters on dvdd
.subckt bench_inv in out vp vn
xp out in vp vp sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn out in vn vn sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbias vbias 0 0.8

* input through its 200 ohm source. With slope set, VIN ramps through the last
* PH1 and crosses tap+voff at tfall; holdramp then moves it during the hold.
* pre offsets VIN for the conversions before the last gap A.
vin vin_pre 0 {tap+voff-slope*tramp}
vpre vin_dc vin_pre PWL(0 {pre} {trise-0.5n} {pre} {trise-0.45n} 0)
vramp vin_src vin_dc PWL(0 0 {trise-0.2n} 0 {tfall} {slope*tramp} {tfall+2n} {slope*tramp+holdramp} {tfall+3n} {slope*tramp+holdramp})
rin vin_src vin 200

* ladder stand-ins
vtap tap_src 0 {tap}
rtap tap_src tap 1k
vthi thi_src 0 {tap+0.025}
rthi thi_src tref_hi 1k
vtlo tlo_src 0 {tap-0.025}
rtlo tlo_src tref_lo 1k

* trim code and CAL, static
vt5 trim5 0 {dvdd*(floor(code/32)-2*floor(code/64))}
vt4 trim4 0 {dvdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {dvdd*(code-2*floor(code/2))}
vcal cal 0 {dvdd*cal}

* phases. The run starts in gap A (RST1_B low), so the operating point is the
* reset state; after tdel the period is PH1 1.6 ns, hold 2.0 ns, gap A 0.4 ns.
vph1 ph1_src 0 PULSE(0 {dvdd} {tdel} 50p 50p 1.55n {tper})
vrst rst_src 0 PULSE(0 {dvdd} {tdel} 50p 50p {tper-0.45n} {tper})
xph1a ph1_src ph1_m dvdd 0 bench_inv
xph1b ph1_m ph1 dvdd 0 bench_inv
xrsta rst_src rst_m dvdd 0 bench_inv
xrstb rst_m rst1_b dvdd 0 bench_inv

xdut vin tap tref_hi tref_lo trim5 trim4 trim3 trim2 trim1 trim0 cal ph1 rst1_b vbias xp xn avdd 0 chodroop_pre1

* load estimates, a side: one direct and two interpolating P2 half pairs (8 fF), wire (5 fF)
xcgp xp 0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
xcgn xn 0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 MF=1 m=1
xcwp xp 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
xcwn xn 0 sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1

.control
save v(xp) v(xn) v(ph1) v(ph1_src) i(vavdd)

* Vectors made before the first transient live in the constant plot and
* survive every later run, so all results are declared here.
* Run plan: tap, input offset, code, slope (V/s), hold ramp (V), CAL, VIN
* offset of the earlier conversions. Runs 0-5 codes 32, 31 and 33 at the
* middle tap, 6 ramp, 7 hold, 8-15 the two lowest and two highest odd taps,
* 16 CAL with VIN far from the tap, 17-18 a full-scale previous sample.
compose p_tap values 0.975 0.975 0.975 0.975 0.975 0.975 0.975 0.975 0.825 0.825 0.875 0.875 1.125 1.125 1.175 1.175 0.825 0.975 0.975
compose p_voff values (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 0 0 (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 (-0.01) 0.01 0.375 0.01 0.01
compose p_code values 32 32 31 31 33 33 32 32 32 32 32 32 32 32 32 32 32 32 32
compose p_slope values 0 0 0 0 0 0 2.5e7 0 0 0 0 0 0 0 0 0 0 0 0
compose p_hold values 0 0 0 0 0 0 0 0.2 0 0 0 0 0 0 0 0 0 0 0
compose p_cal values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0
compose p_pre values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.2 (-0.2)
compose pairs values 0 2 4 8 10 12 14
compose q_code values 63 0
let nrun = length(p_tap)
let r_d = vector(nrun)
let r_cm = vector(nrun)
let r_tf = vector(nrun)
let r_ts = vector(nrun)
let r_dh = vector(nrun)
let r_e = vector(nrun)
let thr = vector(nrun)
let gain = vector(nrun)
let cmp = vector(nrun)
let tend = vector(2)
let failed = 0
let i = 0
let j = 0
let k = 0
let m = 0
let n = 0
let c = 0
let vv = 0
let v_a = 0
let v_b = 0
let v_c = 0
let d_a = 0
let d_b = 0
let d_c = 0
let t32 = 0
let step_up = 0
let step_dn = 0

* fixed runs, three conversions each; the last one is measured
let i = 0
while i < nrun
  let a_tap = p_tap[i]
  let a_voff = p_voff[i]
  let a_code = p_code[i]
  let a_slope = p_slope[i]
  let a_hold = p_hold[i]
  let a_cal = p_cal[i]
  let a_pre = p_pre[i]
  alterparam tap = $&a_tap
  alterparam voff = $&a_voff
  alterparam code = $&a_code
  alterparam slope = $&a_slope
  alterparam holdramp = $&a_hold
  alterparam cal = $&a_cal
  alterparam pre = $&a_pre
  reset
  tran 100p 12.2n
  let vh = v(avdd)[0]/2
  let vd = v(xp) - v(xn)
  let vc = (v(xp) + v(xn))/2
  let m_tf = -1
  let m_tsrc = -1
  let m_dd = -9
  let m_cm = -9
  let m_dh = -9
  let m_q = 1
  meas tran m_tf when v(ph1)=vh fall=3
  meas tran m_tsrc when v(ph1_src)=vh fall=3
  let ts = m_tf + 0.1n
  let th = m_tf + 1.9n
  let t1 = m_tf - 6n
  let t2 = m_tf - 2n
  meas tran m_dd find vd at=ts
  meas tran m_cm find vc at=ts
  meas tran m_dh find vd at=th
  meas tran m_q integ i(vavdd) from=t1 to=t2
  if m_tf < 0 or m_tsrc < 0 or m_dd = -9 or m_cm = -9 or m_dh = -9 or m_q = 1
    let failed = failed + 1
  end
  let r_d[i] = m_dd
  let r_cm[i] = m_cm
  let r_tf[i] = m_tf
  let r_ts[i] = m_tsrc
  let r_dh[i] = m_dh
  let r_e[i] = -m_q*v(avdd)[0]
  let i = i + 1
end

* gain and straight-line zero crossing from each pair of runs
let m = 0
while m < length(pairs)
  let j = pairs[m]
  let gain[j] = (r_d[j+1] - r_d[j])/(p_voff[j+1] - p_voff[j])
  let thr[j] = p_voff[j] - r_d[j]/gain[j]
  let cmp[j] = (r_cm[j] + r_cm[j+1])/2
  let m = m + 1
end
let t32 = thr[0]
let step_dn = thr[0] - thr[2]
let step_up = thr[4] - thr[0]

* both ends of the trim range: two runs placed by the measured step, then a secant
let k = 0
while k < 2
  let c = q_code[k]
  let v_a = t32 + (c - 32)*step_up - 0.008
  if c < 32
    let v_a = t32 + (c - 32)*step_dn - 0.008
  end
  let v_b = v_a + 0.016
  let n = 0
  while n < 3
    let vv = v_a
    if n = 1
      let vv = v_b
    end
    if n = 2
      let vv = v_c
    end
    alterparam tap = 0.975
    alterparam voff = $&vv
    alterparam code = $&c
    alterparam slope = 0
    alterparam holdramp = 0
    alterparam cal = 0
    alterparam pre = 0
    reset
    tran 100p 12.2n
    let vh = v(avdd)[0]/2
    let vd = v(xp) - v(xn)
    let m_tf = -1
    let m_dd = -9
    meas tran m_tf when v(ph1)=vh fall=3
    let ts = m_tf + 0.1n
    meas tran m_dd find vd at=ts
    if m_tf < 0 or m_dd = -9
      let failed = failed + 1
    end
    if n = 0
      let d_a = m_dd
    end
    if n = 1
      let d_b = m_dd
      let v_c = v_a - d_a*(v_b - v_a)/(d_b - d_a)
    end
    if n = 2
      let d_c = m_dd
      if abs(d_a) < abs(d_b)
        let v_b = v_a
        let d_b = d_a
      end
      let v_c = v_c - d_c*(v_c - v_b)/(d_c - d_b)
    end
    let n = n + 1
  end
  let tend[k] = v_c
  let k = k + 1
end

if failed > 0
  echo "pre1_block: $&failed measurement(s) failed"
  quit 1
end

* Aperture: in the ramp run VIN = tap + slope*(t - tcross), tcross being the
* start of the PH1 source fall. The output equals the static one at the
* input VIN(tcentre), so tcentre lies (d0 - d6)/(a1*slope) before tcross.
let a1 = gain[0]
let vcm_end = cmp[0]
let d0 = -thr[0]*a1
let tcross = r_ts[6] - 25p
let tcentre = tcross - (d0 - r_d[6])/(a1*p_slope[6])
let aperture_ns = (r_tf[6] - tcentre)*1e9

* held difference over 2 ns while VIN rises 0.2 V
let hold_leak_mv = abs(r_dh[7] - r_d[7])*1000

* trim, signed: positive when a higher code raises the threshold
let trim_step_signed_mv = step_up*1000
let pick = vector(2)
let pick[0] = step_up
let pick[1] = step_dn
let trim_step_min_mv = vecmin(pick)*1000
let trim_step_max_mv = vecmax(pick)*1000
let pick[0] = tend[0] - t32
let pick[1] = t32 - tend[1]
let trim_range_mv = vecmin(pick)*1000
let offset_code32_mv = t32*1000

* the taps at both ends: gain, common mode, neighbours T1/T3 and T13/T15
let g_all = vector(5)
let c_all = vector(5)
let m = 0
while m < 5
  let j = 0
  if m > 0
    let j = 6 + 2*m
  end
  let g_all[m] = gain[j]
  let c_all[m] = cmp[j]
  let m = m + 1
end
let a1_min = vecmin(g_all)
let vcm_min = vecmin(c_all)
let vcm_max = vecmax(c_all)
let pick[0] = abs(gain[8]/gain[10] - 1)
let pick[1] = abs(gain[12]/gain[14] - 1)
let neighbour_gain_diff_pct = vecmax(pick)*100
let pick[0] = abs(cmp[8] - cmp[10])
let pick[1] = abs(cmp[12] - cmp[14])
let neighbour_vcm_diff_mv = vecmax(pick)*1000

* CAL: the selector must hold both gates on the tap whatever VIN does
let d0_low = -thr[8]*gain[8]
let cal_error_mv = abs(r_d[16] - d0_low)/gain[8]*1000

* a full-scale sample before the measured one must not move it
let pick[0] = abs(r_d[17] - r_d[1])
let pick[1] = abs(r_d[18] - r_d[1])
let memory_mv = vecmax(pick)/a1*1000

let energy_pj = r_e[0]*1e12

echo "a1 = $&a1"
echo "vcm_end = $&vcm_end"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_step_signed_mv = $&trim_step_signed_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "aperture_ns = $&aperture_ns"
echo "hold_leak_mv = $&hold_leak_mv"
echo "a1_min = $&a1_min"
echo "vcm_min = $&vcm_min"
echo "vcm_max = $&vcm_max"
echo "neighbour_gain_diff_pct = $&neighbour_gain_diff_pct"
echo "neighbour_vcm_diff_mv = $&neighbour_vcm_diff_mv"
echo "offset_code32_mv = $&offset_code32_mv"
echo "cal_error_mv = $&cal_error_mv"
echo "memory_mv = $&memory_mv"
echo "energy_pj = $&energy_pj"
.endc
.end
