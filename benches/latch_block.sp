chodroop latch block bench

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

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* PH2 high 2.4-4.0 ns, RST2_B low 2.0-2.4 ns, LCLK high 0-2.0 ns trailing PH2 by 50 ps
vph2 ph2_drive 0 PULSE({dvdd} 0 {2.4n-25p} 50p 50p {1.6n-50p} {period})
vrst2 rst2_drive 0 PULSE(0 {dvdd} {2.0n-25p} 50p 50p {0.4n-50p} {period})
vlclk lclk_drive 0 PULSE(0 {dvdd} {2.0n+25p} 50p 50p {2.0n-50p} {period})
xbuf_ph2 ph2_drive ph2 dvdd phase_buffer
xbuf_ph2_b ph2 ph2_b dvdd phase_buffer
xbuf_rst2 rst2_drive rst2_b dvdd phase_buffer
xbuf_lclk lclk_drive lclk dvdd phase_buffer

* Decisions at LCLK rises 1 to 5: +small, -large, +large, -small, +small.
* Every decision differs from the one before, so each one moves Q. Levels
* change in PH1, while the isolation switches are open.
.param t1={period+1n} t2={2*period+1n} t3={3*period+1n} t4={4*period+1n}
vp level_p 0 PWL(0 {cm+small/2} {t1} {cm+small/2} {t1+0.1n} {cm-large/2} {t2} {cm-large/2} {t2+0.1n} {cm+large/2}
+ {t3} {cm+large/2} {t3+0.1n} {cm-small/2} {t4} {cm-small/2} {t4+0.1n} {cm+small/2})
vn level_n 0 PWL(0 {cm-small/2} {t1} {cm-small/2} {t1+0.1n} {cm+large/2} {t2} {cm+large/2} {t2+0.1n} {cm-large/2}
+ {t3} {cm-large/2} {t3+0.1n} {cm+small/2} {t4} {cm+small/2} {t4+0.1n} {cm-small/2})
xheld_p level_p inp ph2_b rst2_b avdd held_output
xheld_n level_n inn ph2_b rst2_b avdd held_output

xdut inp inn lclk q qb avdd 0 chodroop_latch

* calibration logic and output pin, estimated at 5 fF each
xload_q q 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xload_qb qb 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1

.tran 50p 22n

.control
save avdd lclk q qb inp inn
run
let half = v(avdd)[0]/2

* decisions, read 1.8 ns after each LCLK rise
let expected = vector(5)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let rise_times = vector(5)
let wrong = 0
let index = 0
while index lt 5
  let edge = -1
  let count = index + 1
  meas tran edge when v(lclk)=$&half rise=$&count
  if edge lt 0
    echo "LCLK edge missing"
    quit 1
  end
  let rise_times[index] = edge
  let t_read = edge + 1.8n
  let q_read = -99
  meas tran q_read find v(q) at=$&t_read
  if q_read lt -9
    echo "Q not read"
    quit 1
  end
  let decision = q_read gt half
  let wrong = wrong + (decision ne expected[index])
  let index = index + 1
end
let q_correct = wrong eq 0
echo "q_correct = $&q_correct"

* resolve time for the two 20 mV decisions, first of Q and QB to cross
if q_correct gt 0
  let t_resolve_ns = 0
  let index = 1
  while index lt 3
    let start = rise_times[index]
    let t_q = -1
    let t_qb = -1
    meas tran t_q when v(q)=$&half cross=1 td=$&start
    meas tran t_qb when v(qb)=$&half cross=1 td=$&start
    if (t_q lt start) + (t_qb lt start) gt 0
      echo "no output edge"
      quit 1
    end
    let first = t_q
    if t_qb lt t_q
      let first = t_qb
    end
    let delay = (first - start)*1e9
    if delay gt t_resolve_ns
      let t_resolve_ns = delay
    end
    let index = index + 1
  end
  echo "t_resolve_ns = $&t_resolve_ns"
end
.endc

.end
