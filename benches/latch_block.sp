chodroop latch block testbench

.param period={1/fs}
.param cm=1.2 large=20m small=6m

* phase buffers
.subckt phase_buffer in out vpwr
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Stands in for the P2 output: reset to AVDD in gap B, pulled down to the
* drive level in PH2, then held on the 22 fF capacitor. A PMOS switch is used
* because an NMOS with its source at 1.2 V hardly conducts.
.subckt held_output drive out ph2_b rst2_b vpwr
xreset out rst2_b vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
xswitch out ph2_b drive vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xhold out 0 sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
.ends

* The latch has a supply of its own, so that its charge per decision can be read.
vavdd avdd 0 {vdd}
vlatch_supply avdd_latch 0 {vdd}
vdvdd dvdd 0 {dvdd}

* PH2 high 2.4-4.0 ns, RST2_B low 2.0-2.4 ns, LCLK high 0-2.0 ns trailing PH2 by 50 ps
vph2 ph2_drive 0 PULSE({dvdd} 0 {2.4n-25p} 50p 50p {1.6n-50p} {period})
vrst2 rst2_drive 0 PULSE(0 {dvdd} {2.0n-25p} 50p 50p {0.4n-50p} {period})
vlclk lclk_drive 0 PULSE(0 {dvdd} {2.0n+25p} 50p 50p {2.0n-50p} {period})
xbuf_ph2 ph2_drive ph2 dvdd phase_buffer
xbuf_ph2_b ph2 ph2_b dvdd phase_buffer
xbuf_rst2 rst2_drive rst2_b dvdd phase_buffer
xbuf_lclk lclk_drive lclk dvdd phase_buffer

* The rest of the LCLK line, scaled to this small buffer, so that the edge
* stays near the generator's 80 ps. The latch's own share passes the sense source.
xload_lclk lclk 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
vsense_lclk lclk lclk_latch 0

* Decisions at LCLK rises 1 to 6: +small, -large, +large, -small, +small, -small.
* Every decision differs from the one before, so each one moves Q. Levels
* change in PH1, while the isolation switches are open.
.param t1={period+1n} t2={2*period+1n} t3={3*period+1n} t4={4*period+1n} t5={5*period+1n}
vp level_p 0 PWL(0 {cm+small/2} {t1} {cm+small/2} {t1+0.1n} {cm-large/2} {t2} {cm-large/2} {t2+0.1n} {cm+large/2}
+ {t3} {cm+large/2} {t3+0.1n} {cm-small/2} {t4} {cm-small/2} {t4+0.1n} {cm+small/2} {t5} {cm+small/2} {t5+0.1n} {cm-small/2})
vn level_n 0 PWL(0 {cm-small/2} {t1} {cm-small/2} {t1+0.1n} {cm+large/2} {t2} {cm+large/2} {t2+0.1n} {cm-large/2}
+ {t3} {cm-large/2} {t3+0.1n} {cm+small/2} {t4} {cm+small/2} {t4+0.1n} {cm-small/2} {t5} {cm-small/2} {t5+0.1n} {cm+small/2})
xheld_p level_p inp ph2_b rst2_b avdd held_output
xheld_n level_n inn ph2_b rst2_b avdd held_output

xdut inp inn lclk_latch q qb avdd_latch 0 chodroop_latch

* Q: thermometer wire and controller input, 5 fF each. QB: a short stub.
xload_q q 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xload_qb qb 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

.tran 10p 26n

.control
save avdd lclk q qb inp inn i(vlatch_supply) i(vsense_lclk)
let expected = vector(6)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0

* worst figures over the input common-mode range of the held P2 outputs
let q_correct = 1
let t_resolve_ns = 0
let q_delay_ns = 0
let sr_settle_ns = 0
let energy_fj = 0
let lclk_load_ff = 0
let kick_cm_mv = 0
let kick_diff_mv = 0
foreach level 1.0 1.25 1.5
  alterparam cm=$level
  reset
  run
  let half = v(avdd)[0]/2
  let rise_times = vector(6)
  let index = 0
  while index lt 6
    let edge = -1
    let count = index + 1
    meas tran edge when v(lclk)=$&half rise=$&count
    if edge lt 0
      echo "LCLK edge missing"
      quit 1
    end
    let rise_times[index] = edge
    let index = index + 1
  end

  * decisions, read 1.8 ns after each LCLK rise
  let index = 0
  while index lt 6
    let t_read = rise_times[index] + 1.8n
    let q_read = -99
    meas tran q_read find v(q) at=$&t_read
    if q_read lt -9
      echo "Q not read"
      quit 1
    end
    let decision = q_read gt half
    if decision ne expected[index]
      let q_correct = 0
      echo "wrong decision $&index at cm = $level"
    end
    let index = index + 1
  end
  if q_correct lt 1
    echo "q_correct = 0"
    quit 1
  end

  * Q delay for the 20 mV and 6 mV decisions, and the later of Q and QB
  let index = 1
  while index lt 6
    let start = rise_times[index]
    let t_q = -1
    let t_qb = -1
    meas tran t_q when v(q)=$&half cross=1 td=$&start
    meas tran t_qb when v(qb)=$&half cross=1 td=$&start
    if (t_q lt start) + (t_qb lt start) gt 0
      echo "no output edge"
      quit 1
    end
    let last = t_q
    if t_qb gt t_q
      let last = t_qb
    end
    let delay = (t_q - start)*1e9
    if index lt 3
      if delay gt t_resolve_ns
        let t_resolve_ns = delay
      end
    else
      if delay gt q_delay_ns
        let q_delay_ns = delay
      end
    end
    let settle = (last - start)*1e9
    if settle gt sr_settle_ns
      let sr_settle_ns = settle
    end
    let index = index + 1
  end

  * supply energy over decisions 2 to 5, each one a change of Q
  let window_start = rise_times[1] - 0.3n
  let window_end = rise_times[5] - 0.3n
  let charge = 0
  meas tran charge integ i(vlatch_supply) from=$&window_start to=$&window_end
  let energy = abs(charge)*v(avdd)[0]/4*1e15
  if energy gt energy_fj
    let energy_fj = energy
  end

  * LCLK charge into the latch over the high phase, per volt of swing
  let index = 1
  let clock_charge = 0
  while index lt 5
    let window_start = rise_times[index] - 0.3n
    let window_end = rise_times[index] + 1.5n
    let charge = 0
    meas tran charge integ i(vsense_lclk) from=$&window_start to=$&window_end
    let clock_charge = clock_charge + charge
    let index = index + 1
  end
  let load = clock_charge/4/v(avdd)[0]*1e15
  if load gt lclk_load_ff
    let lclk_load_ff = load
  end

  * kickback on the held inputs, 1.8 ns into each decision
  let index = 1
  while index lt 6
    let before = rise_times[index] - 50p
    let after = rise_times[index] + 1.8n
    let p_before = 0
    let n_before = 0
    let p_after = 0
    let n_after = 0
    meas tran p_before find v(inp) at=$&before
    meas tran n_before find v(inn) at=$&before
    meas tran p_after find v(inp) at=$&after
    meas tran n_after find v(inn) at=$&after
    let common = abs((p_after + n_after - p_before - n_before)/2)*1e3
    let differential = abs(p_after - n_after - p_before + n_before)*1e3
    if common gt kick_cm_mv
      let kick_cm_mv = common
    end
    if differential gt kick_diff_mv
      let kick_diff_mv = differential
    end
    let index = index + 1
  end
end

* Input pair offset from the kit's threshold mismatch and its geometry factors.
* The cross pairs add to it, which this estimate leaves out.
let width = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[w]*1e6
let length = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[l]*1e6
let geometry = (0.008*8/length + 0.992)*(0.035*7/width + 0.965)*(0.001*56/(width*length) + 0.999)
let pair_offset_sigma_mv = sqrt(2)*3.356*geometry/sqrt(width*length)

echo "q_correct = $&q_correct"
echo "t_resolve_ns = $&t_resolve_ns"
echo "q_delay_ns = $&q_delay_ns"
echo "sr_settle_ns = $&sr_settle_ns"
echo "energy_fj = $&energy_fj"
echo "lclk_load_ff = $&lclk_load_ff"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "pair_offset_sigma_mv = $&pair_offset_sigma_mv"
.endc

.end
