chodroop reference ladder block testbench

* reference sources through 10 ohm
vrefp_source refp_source 0 1.2
vrefn_source refn_source 0 0.8
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

xdut vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0
+ chodroop_ladder

* Loads as MIM capacitors (about 2 fF/um2), from the charge the P1 schematic draws for a 10 mV
* step at tt: 27 fF on an odd tap (its own P1's TAP pin) and 139 fF on each trim reference line,
* so 280 fF on an even tap, which feeds the arrays of two slices. The core's wire estimates
* (5 and 10 fF) are added.
xload1 tap1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload2 tap2 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload3 tap3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload4 tap4 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload5 tap5 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload6 tap6 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload7 tap7 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload8 tap8 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload9 tap9 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload10 tap10 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload11 tap11 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload12 tap12 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload13 tap13 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1
xload14 tap14 0 sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0 mult=1 m=1
xload15 tap15 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1 m=1

* 20 fC kick into the middle tap, which has the highest source impedance
ikick 0 tap8 dc 0 pulse(0 200u 1n 10p 10p 90p 10n)

* 0.1 mV on a 1 V node is 1e-4 relative, so the tolerances are tightened well below it
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.tran 1p 8n
.save v(vrefp) v(vrefn) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
+ v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) i(vrefp_source)

.control
op
let failed = 0

* tap error against the ladder's own end voltages, so the source resistors do not count
let span = v(vrefp)-v(vrefn)
let error_max = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = -1
  let error = abs(v(tap$k)-v(vrefn)-$k/16*span)
  if error < 0
    echo "error: no voltage on tap $k"
    quit 1
  end
  if error > error_max
    let error_max = error
  end
end
let error_max_mv = error_max*1e3
let current_ua = abs(i(vrefp_source))*1e6
echo "tap_error_max_mv = $&error_max_mv"
echo "ladder_current_ua = $&current_ua"

* DC source impedance of the middle tap
alter ikick dc = 1u
op
let impedance = (v(tap8)-op1.v(tap8))/1u
echo "tap8_impedance_ohm = $&impedance"
alter ikick dc = 0

tran 1p 8n
let rest = -1
meas tran rest find v(tap8) at=0.9n
let deviation = abs(v(tap8)-rest)
let settle = -1
meas tran settle when deviation=1e-4 fall=last
if settle < 1n
  echo "error: tap 8 did not settle inside the run"
  quit 1
end
let settle_ns = (settle-1n)*1e9
echo "tap_settle_ns = $&settle_ns"
.endc

.end
