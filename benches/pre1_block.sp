chodroop P1 block testbench

.param tap=0.975 voff=0 code=32 prev=32 cal=0 slope=0 holdramp=0 pre=0 vstep=0 tstep=1n
.param tper={1/fs}
.param tdel=0.4n
* the third PH1 is the measured one: it rises at trise and falls near tfall
.param trise={tdel+2*tper}
.param tfall={trise+1.6n}
.param tramp={tfall-trise+0.2n}
* the code moves from prev to code 1 ns after the second sampling edge
.param tcode={tdel+tper+2.6n}
* a previous sample at tap+voff+pre ends 0.2 ns after the second sampling edge
.param tpre={tdel+tper+1.8n}

* mirror input current of one P1, fed from a current source through 10 Mohm and a wire
.param ibias=1u

* gear keeps the supply current free of trapezoidal ringing for the energy figure
.options method=gear

* phase buffers, kit inverters on dvdd
.subckt bench_inv in out vp vn
xp out in vp vp sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn out in vn vn sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* supplies; the P1 under test has its own so its energy can be read
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpwr avdd_dut 0 {vdd}

* bias current, counted in the P1 energy
ibias avdd_dut bias_src {ibias}
rbias_out bias_src 0 10meg
rbias_wire bias_src vbias 1k

* VIN through its 200 ohm source, on the bus it shares with seven other P1.
* With slope set, VIN ramps through the last PH1 and crosses tap+voff at
* tfall; holdramp then moves it during the hold. pre offsets VIN until tpre,
* and vstep adds a 10 mV step at tstep for the load measurement.
vin vin_pre 0 {tap+voff-slope*tramp}
vpre vin_dc vin_pre PWL(0 {pre} {tpre} {pre} {tpre+50p} 0)
vramp vin_ramp vin_dc PWL(0 0 {trise-0.2n} 0 {tfall} {slope*tramp} {tfall+2n} {slope*tramp+holdramp} {tfall+3n} {slope*tramp+holdramp})
vstepsrc vin_src vin_ramp PWL(0 0 {tstep} 0 {tstep+20p} {vstep})
rin vin_src vin 200
* bus: seven more P1 of about 30 fF each and 80 fF of wire (12 x 12 um, about 0.3 pF)
xcbus vin 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
vin_meter vin vin_dut 0

* ladder stand-ins: the Thevenin resistance of a tap, and on each reference
* line the other trim array that shares its even tap (139 fF at about 2 fF/um2)
vtap tap_src 0 {tap}
rtap tap_src tap 370
vthi thi_src 0 {tap+0.025}
rthi thi_src tref_hi 370
xcthi tref_hi 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 MF=1 m=1
vtlo tlo_src 0 {tap-0.025}
rtlo tlo_src tref_lo 370
xctlo tref_lo 0 sky130_fd_pr__cap_mim_m3_1 W=8.4 L=8.4 MF=1 m=1

* trim code, buffered like the phases
vt5 t5_src 0 PWL(0 {dvdd*(floor(prev/32)-2*floor(prev/64))} {tcode} {dvdd*(floor(prev/32)-2*floor(prev/64))} {tcode+50p} {dvdd*(floor(code/32)-2*floor(code/64))})
vt4 t4_src 0 PWL(0 {dvdd*(floor(prev/16)-2*floor(prev/32))} {tcode} {dvdd*(floor(prev/16)-2*floor(prev/32))} {tcode+50p} {dvdd*(floor(code/16)-2*floor(code/32))})
vt3 t3_src 0 PWL(0 {dvdd*(floor(prev/8)-2*floor(prev/16))} {tcode} {dvdd*(floor(prev/8)-2*floor(prev/16))} {tcode+50p} {dvdd*(floor(code/8)-2*floor(code/16))})
vt2 t2_src 0 PWL(0 {dvdd*(floor(prev/4)-2*floor(prev/8))} {tcode} {dvdd*(floor(prev/4)-2*floor(prev/8))} {tcode+50p} {dvdd*(floor(code/4)-2*floor(code/8))})
vt1 t1_src 0 PWL(0 {dvdd*(floor(prev/2)-2*floor(prev/4))} {tcode} {dvdd*(floor(prev/2)-2*floor(prev/4))} {tcode+50p} {dvdd*(floor(code/2)-2*floor(code/4))})
vt0 t0_src 0 PWL(0 {dvdd*(prev-2*floor(prev/2))} {tcode} {dvdd*(prev-2*floor(prev/2))} {tcode+50p} {dvdd*(code-2*floor(code/2))})
xt5a t5_src t5_m dvdd 0 bench_inv
xt5b t5_m trim5 dvdd 0 bench_inv
xt4a t4_src t4_m dvdd 0 bench_inv
xt4b t4_m trim4 dvdd 0 bench_inv
xt3a t3_src t3_m dvdd 0 bench_inv
xt3b t3_m trim3 dvdd 0 bench_inv
xt2a t2_src t2_m dvdd 0 bench_inv
xt2b t2_m trim2 dvdd 0 bench_inv
xt1a t1_src t1_m dvdd 0 bench_inv
xt1b t1_m trim1 dvdd 0 bench_inv
xt0a t0_src t0_m dvdd 0 bench_inv
xt0b t0_m trim0 dvdd 0 bench_inv

* CAL, static
vcal cal 0 {dvdd*cal}

* phases. The run starts in gap A (RST1_B low), so the operating point is the
* reset state; after tdel the period is PH1 1.6 ns, gap B 0.4 ns, PH2 1.6 ns,
* gap A 0.4 ns. PH1 and RST1_B reach P1 through meters for the clock load.
vph1 ph1_src 0 PULSE(0 {dvdd} {tdel} 50p 50p 1.55n {tper})
vrst rst_src 0 PULSE(0 {dvdd} {tdel} 50p 50p {tper-0.45n} {tper})
vph2 ph2_src 0 PULSE(0 {dvdd} {tdel+2n} 50p 50p 1.55n {tper})
vrst2 rst2_src 0 PULSE(0 {dvdd} {tdel+2n} 50p 50p {tper-0.45n} {tper})
xph1a ph1_src ph1_m dvdd 0 bench_inv
xph1b ph1_m ph1 dvdd 0 bench_inv
xrsta rst_src rst_m dvdd 0 bench_inv
xrstb rst_m rst1_b dvdd 0 bench_inv
xph2a ph2_src ph2_m dvdd 0 bench_inv
xph2b ph2_m ph2 dvdd 0 bench_inv
xrst2a rst2_src rst2_m dvdd 0 bench_inv
xrst2b rst2_m rst2_b dvdd 0 bench_inv
vph1_meter ph1 ph1_dut 0
vrst_meter rst1_b rst1_dut 0

xdut vin_dut tap tref_hi tref_lo trim5 trim4 trim3 trim2 trim1 trim0 cal ph1_dut rst1_dut vbias xp xn avdd_dut 0 chodroop_pre1

* next stage: the direct P2, the interpolating P2 below and above (one half
* pair each) and the wire. The neighbour P1 outputs are stand-ins that reset
* in gap A and fall by 0.55 V in PH1.
xp2 xp xn ph2 rst2_b yp_direct yn_direct avdd 0 chodroop_pre2
xp2_up xp xn nb_p nb_n ph2 rst2_b yp_up yn_up avdd 0 chodroop_pre2i
xp2_down nb_p nb_n xp xn ph2 rst2_b yp_down yn_down avdd 0 chodroop_pre2i
vnb_p nb_p_src 0 PULSE({vdd} {vdd-0.55} {tdel} 1.6n 0.1n 2.3n {tper})
vnb_n nb_n_src 0 PULSE({vdd} {vdd-0.55} {tdel} 1.6n 0.1n 2.3n {tper})
rnb_p nb_p_src nb_p 1k
rnb_n nb_n_src nb_n 1k
xcwp xp 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1
xcwn xn 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1

.control
save v(xp) v(xn) v(ph1) v(ph1_src) v(vin) v(vin_dut) v(xdut.sm) i(vpwr) i(vin_meter) i(vph1_meter) i(vrst_meter)

* Vectors made before the first transient live in the constant plot and
* survive every later run, so all results are declared here.
* Run plan: tap, input offset, code, slope (V/s), hold ramp (V), CAL, VIN
* offset of the earlier conversions, load step (V), step time (s).
*  0-7   taps 1, 3, 13 and 15 at code 32, two offsets each
*  8-11  codes 31 and 33 at taps 1 and 15
*  12    ramp through PH1 (aperture), 13 ramp through the hold
*  14    CAL with VIN far from the tap
*  15-16 previous sample at 1.2 V, then 6 mV below tap 1; same without it
*  17-18 previous sample at 0.8 V, then 6 mV above tap 15; same without it
*  19-21 VIN load: no step, 10 mV step in the hold, 10 mV step in PH1
compose p_tap values 0.825 0.825 0.875 0.875 1.125 1.125 1.175 1.175 0.825 0.825 1.175 1.175 0.975 0.975 0.825 0.825 0.825 1.175 1.175 0.975 0.975 0.975
compose p_voff values (-0.005) 0.005 (-0.005) 0.005 (-0.005) 0.005 (-0.005) 0.005 0 0 0 0 0 0 0.375 (-0.006) (-0.006) 0.006 0.006 0 0 0
compose p_code values 32 32 32 32 32 32 32 32 31 33 31 33 32 32 32 32 32 32 32 32 32 32
compose p_slope values 0 0 0 0 0 0 0 0 0 0 0 0 2.5e7 0 0 0 0 0 0 0 0 0
compose p_hold values 0 0 0 0 0 0 0 0 0 0 0 0 0 0.2 0 0 0 0 0 0 0 0
compose p_cal values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0
compose p_pre values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.381 0 (-0.381) 0 0 0 0
compose p_vstep values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.01 0.01
compose p_tstep values 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9 6.4e-9 8.6e-9
compose pairs values 0 2 4 6
compose q_code values 63 0
* code changes for the settling runs (before, after)
compose s_prev values 0 63
compose s_code values 63 0
let nrun = length(p_tap)
let r_d = vector(nrun)
let r_cm = vector(nrun)
let r_tf = vector(nrun)
let r_ts = vector(nrun)
let r_dh = vector(nrun)
let r_e = vector(nrun)
let r_per = vector(nrun)
let r_sm = vector(nrun)
let r_kick = vector(nrun)
let r_qin = vector(nrun)
let r_qin2 = vector(nrun)
let r_qph1 = vector(nrun)
let r_qrst = vector(nrun)
let thr = vector(nrun)
let gain = vector(nrun)
let cmp = vector(nrun)
let tend = vector(2)
let s_err = vector(length(s_code))
let s_drift = vector(length(s_code))
let s_d = vector(2)
let failed = 0
let i = 0
let j = 0
let k = 0
let m = 0
let n = 0
let c = 0
let vv = 0
let cp = 0
let v_a = 0
let v_b = 0
let v_c = 0
let d_a = 0
let d_b = 0
let d_c = 0
let t32 = 0
let g32 = 0
let step_est = 0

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
  let a_vstep = p_vstep[i]
  let a_tstep = p_tstep[i]
  alterparam tap = $&a_tap
  alterparam voff = $&a_voff
  alterparam code = $&a_code
  alterparam prev = $&a_code
  alterparam slope = $&a_slope
  alterparam holdramp = $&a_hold
  alterparam cal = $&a_cal
  alterparam pre = $&a_pre
  alterparam vstep = $&a_vstep
  alterparam tstep = $&a_tstep
  reset
  tran 20p 12.2n
  let vh = v(avdd)[0]/2
  let vd = v(xp) - v(xn)
  let vc = (v(xp) + v(xn))/2
  let m_tf = -1
  let m_tr = -1
  let m_tr2 = -1
  let m_tsrc = -1
  let m_dd = -9
  let m_cm = -9
  let m_dh = -9
  let m_s0 = -9
  let m_s1 = -9
  let m_q = 1
  let m_kmax = -9
  let m_kmin = -9
  let m_qin = 1
  let m_qin2 = 1
  let m_qph1 = -1
  let m_qrst = -1
  meas tran m_tf when v(ph1)=vh fall=3
  meas tran m_tr when v(ph1)=vh rise=3
  meas tran m_tr2 when v(ph1)=vh rise=2
  meas tran m_tsrc when v(ph1_src)=vh fall=3
  let ts = m_tf + 0.3n
  let th = m_tf + 1.9n
  let tk0 = m_tr - 0.45n
  let tk1 = m_tr + 0.4n
  let tsm = m_tr + 0.2n
  meas tran m_dd find vd at=ts
  meas tran m_cm find vc at=ts
  meas tran m_dh find vd at=th
  meas tran m_s0 find v(xdut.sm) at=m_tr
  meas tran m_s1 find v(xdut.sm) at=tsm
  meas tran m_q integ i(vpwr) from=m_tr2 to=m_tr
  meas tran m_kmax max v(vin_dut) from=tk0 to=tk1
  meas tran m_kmin min v(vin_dut) from=tk0 to=tk1
  meas tran m_qin integ i(vin_meter) from=6.4n to=7.8n
  meas tran m_qin2 integ i(vin_meter) from=8.6n to=10.0n
  * clock load: charge into the pins over a rising PH1 and a rising RST1_B
  meas tran m_qph1 integ i(vph1_meter) from=4.3n to=4.9n
  meas tran m_qrst integ i(vrst_meter) from=8.3n to=8.9n
  if m_tf < 0 or m_tr < 0 or m_tr2 < 0 or m_tsrc < 0 or m_dd = -9 or m_cm = -9 or m_dh = -9 or m_s0 = -9 or m_s1 = -9 or m_q = 1 or m_kmax = -9 or m_kmin = -9 or m_qin = 1 or m_qin2 = 1
    let failed = failed + 1
  end
  let r_d[i] = m_dd
  let r_cm[i] = m_cm
  let r_tf[i] = m_tf
  let r_ts[i] = m_tsrc
  let r_dh[i] = m_dh
  let r_e[i] = -m_q*v(avdd)[0]
  let r_per[i] = m_tr - m_tr2
  let r_sm[i] = abs(m_s0 - m_s1)
  let r_kick[i] = m_kmax - m_kmin
  let r_qin[i] = m_qin
  let r_qin2[i] = m_qin2
  let r_qph1[i] = abs(m_qph1)
  let r_qrst[i] = abs(m_qrst)
  let i = i + 1
end

* gain, threshold and common mode from each pair of runs
let m = 0
while m < length(pairs)
  let j = pairs[m]
  let gain[j] = (r_d[j+1] - r_d[j])/(p_voff[j+1] - p_voff[j])
  let thr[j] = p_voff[j] - r_d[j]/gain[j]
  let cmp[j] = (r_cm[j] + r_cm[j+1])/2
  let m = m + 1
end
let t32 = (thr[2] + thr[4])/2
let g32 = (gain[2] + gain[4])/2

* both ends of the trim range at the middle tap: two runs placed by the
* measured step, then a secant
let step_est = (thr[0] - (p_voff[8] - r_d[8]/gain[0]))
let k = 0
while k < 2
  let c = q_code[k]
  let v_a = t32 + (c - 32)*step_est - 0.008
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
    alterparam prev = $&c
    alterparam slope = 0
    alterparam holdramp = 0
    alterparam cal = 0
    alterparam pre = 0
    alterparam vstep = 0
    reset
    tran 20p 12.2n
    let vh = v(avdd)[0]/2
    let vd = v(xp) - v(xn)
    let m_tf = -1
    let m_dd = -9
    meas tran m_tf when v(ph1)=vh fall=3
    let ts = m_tf + 0.3n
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

* trim settling
* The code moves from one end to the other 1 ns after the second sampling
* edge, so the third conversion is the first with the new code. It is
* compared with the third conversion of a run that had the new code from the
* start, because the bias line is still settling from its operating point in
* both (the drift from the third to the seventh conversion of that run is
* printed as code_drift_mv). VIN sits at the new code's threshold.
let k = 0
while k < length(s_code)
  let c = s_code[k]
  let vv = tend[0]
  if c = 0
    let vv = tend[1]
  end
  let n = 0
  while n < 2
    let cp = s_prev[k]
    if n = 1
      let cp = c
    end
    alterparam tap = 0.975
    alterparam voff = $&vv
    alterparam code = $&c
    alterparam prev = $&cp
    alterparam slope = 0
    alterparam holdramp = 0
    alterparam cal = 0
    alterparam pre = 0
    alterparam vstep = 0
    reset
    tran 20p 28.2n
    let vh = v(avdd)[0]/2
    let vd = v(xp) - v(xn)
    let m_ta = -1
    let m_tb = -1
    let m_da = -9
    let m_db = -9
    meas tran m_ta when v(ph1)=vh fall=3
    meas tran m_tb when v(ph1)=vh fall=7
    let ta = m_ta + 0.3n
    let tb = m_tb + 0.3n
    meas tran m_da find vd at=ta
    meas tran m_db find vd at=tb
    if m_ta < 0 or m_tb < 0 or m_da = -9 or m_db = -9
      let failed = failed + 1
    end
    let s_d[n] = m_da
    if n = 1
      let s_drift[k] = abs(m_db - m_da)
    end
    let n = n + 1
  end
  let s_err[k] = abs(s_d[0] - s_d[1])
  let k = k + 1
end

if failed > 0
  echo "pre1_block: $&failed measurement(s) failed"
  quit 1
end

* gain at the end taps and neighbour matching (T1/T3 and T13/T15)
let gain_tap1 = gain[0]
let gain_tap15 = gain[6]
let pick = vector(2)
let pick[0] = abs(gain[0]/gain[2] - 1)
let pick[1] = abs(gain[6]/gain[4] - 1)
let neighbour_gain_diff_pct = vecmax(pick)*100
let pick[0] = abs(cmp[0] - cmp[2])
let pick[1] = abs(cmp[6] - cmp[4])
let neighbour_vcm_diff_mv = vecmax(pick)*1000
let c_all = vector(4)
let c_all[0] = cmp[0]
let c_all[1] = cmp[2]
let c_all[2] = cmp[4]
let c_all[3] = cmp[6]
let vcm_min = vecmin(c_all)
let vcm_max = vecmax(c_all)

* source node: change over the first 200 ps of PH1, worst of the eight tap runs
let sm_all = vector(8)
let m = 0
while m < 8
  let sm_all[m] = r_sm[m]
  let m = m + 1
end
let source_start_error_mv = vecmax(sm_all)*1000

* trim steps at codes 31/32/33, taps 1 and 15, and the range at the middle tap
let steps = vector(4)
let steps[0] = thr[0] - (p_voff[8] - r_d[8]/gain[0])
let steps[1] = (p_voff[9] - r_d[9]/gain[0]) - thr[0]
let steps[2] = thr[6] - (p_voff[10] - r_d[10]/gain[6])
let steps[3] = (p_voff[11] - r_d[11]/gain[6]) - thr[6]
let trim_step_min_mv = vecmin(steps)*1000
let trim_step_max_mv = vecmax(steps)*1000
let pick[0] = tend[0] - t32
let pick[1] = t32 - tend[1]
let trim_range_min_mv = vecmin(pick)*1000
let offset_code32_mv = abs(thr[0])*1000
let code_settle_mv = vecmax(s_err)/g32*1000
let code_drift_mv = vecmax(s_drift)/g32*1000

* Aperture: in the ramp run VIN = tap + slope*(t - tcross), tcross being the
* start of the PH1 source fall. The output equals the static one at the
* input VIN(tcentre), so tcentre lies (d0 - d12)/(a1*slope) before tcross.
let d0 = -t32*g32
let tcross = r_ts[12] - 25p
let tcentre = tcross - (d0 - r_d[12])/(g32*p_slope[12])
let aperture_ns = (r_tf[12] - tcentre)*1e9

* held difference over 2 ns while VIN rises 0.2 V
let hold_leak_mv = abs(r_dh[13] - r_d[13])*1000

* CAL: the selector must hold both gates on the tap whatever VIN does
let d0_low = -thr[0]*gain[0]
let cal_error_mv = abs(r_d[14] - d0_low)/gain[0]*1000

* full-scale previous sample, output difference at the sampling edge
let pick[0] = abs(r_d[15] - r_d[16])
let pick[1] = abs(r_d[17] - r_d[18])
let memory_error_mv = vecmax(pick)*1000
let memory_low_mv = pick[0]*1000
let memory_high_mv = pick[1]*1000
let memory_input_mv = memory_error_mv/gain_tap1

* VIN load: extra charge through the VIN pin for a 10 mV step, in the hold and in PH1
let pick[0] = (r_qin[20] - r_qin[19])/0.01
let pick[1] = (r_qin2[21] - r_qin2[19])/0.01
let vin_load_ff = vecmax(pick)*1e15
let vin_load_hold_ff = pick[0]*1e15
let vin_load_ph1_ff = pick[1]*1e15

* VIN disturbance from gap A into PH1, at the middle tap
let vin_kick_mv = r_kick[19]*1000

* clock load as charge over the swing of a rising edge
let ph1_load_ff = r_qph1[19]/v(avdd)[0]*1e15
let rst1_load_ff = r_qrst[19]/v(avdd)[0]*1e15

* P1 energy a conversion from its own supply, bias current included
let energy_fj = r_e[19]*1e15
let power_uw = r_e[19]/r_per[19]*1e6

* Before-trim offset sigma, an estimate from the kit's threshold mismatch
* (5.456 mV um for nfet_01v8_lvt): the 8/0.35 pair, plus 128 trim units of
* 0.42/0.5 whose current errors refer to the input through the measured step
* (each unit's gm over the pair's gm is about the step over 100 mV).
let sigma_pair = sqrt(2)*5.456/sqrt(8*0.35)
let sigma_unit = 5.456/sqrt(0.42*0.5)
let sigma_trim = vecmax(steps)*1000/100*sigma_unit*sqrt(128)
* PMOS common-mode returns (5.856 mV um for pfet_01v8): 2 uA each at a gm/Id
* of about 10, against the 0.4 uA that one code moves
let sigma_cm = sqrt(2)*5.856/sqrt(4)*2e-6*10/0.4e-6*vecmax(steps)
let offset_sigma_est_mv = sqrt(sigma_pair^2 + sigma_trim^2 + sigma_cm^2)

echo "gain_tap1 = $&gain_tap1"
echo "gain_tap15 = $&gain_tap15"
echo "neighbour_gain_diff_pct = $&neighbour_gain_diff_pct"
echo "neighbour_vcm_diff_mv = $&neighbour_vcm_diff_mv"
echo "vcm_min = $&vcm_min"
echo "vcm_max = $&vcm_max"
echo "source_start_error_mv = $&source_start_error_mv"
echo "memory_error_mv = $&memory_error_mv"
echo "memory_input_mv = $&memory_input_mv"
echo "memory_low_mv = $&memory_low_mv"
echo "memory_high_mv = $&memory_high_mv"
echo "vin_load_ff = $&vin_load_ff"
echo "vin_load_hold_ff = $&vin_load_hold_ff"
echo "vin_load_ph1_ff = $&vin_load_ph1_ff"
echo "vin_kick_mv = $&vin_kick_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_range_min_mv = $&trim_range_min_mv"
echo "code_settle_mv = $&code_settle_mv"
echo "code_drift_mv = $&code_drift_mv"
echo "offset_code32_mv = $&offset_code32_mv"
echo "offset_sigma_est_mv = $&offset_sigma_est_mv"
echo "aperture_ns = $&aperture_ns"
echo "hold_leak_mv = $&hold_leak_mv"
echo "cal_error_mv = $&cal_error_mv"
echo "ph1_load_ff = $&ph1_load_ff"
echo "rst1_load_ff = $&rst1_load_ff"
echo "energy_fj = $&energy_fj"
echo "power_uw = $&power_uw"
.endc
.end
