resolve: full-scale steps landing half a period before the sampling edge, 6 mV overdrive
* The top comparator sees a step up from the bottom of the range, the bottom one a step down
* from the top. Each figure runs from the sampling edge (PH1 falling) to its decision at mid-rail.
.include include/top_bench.spice

vvin vin_drv 0 dc 0.8

.control
save v(therm1) v(therm15) v(xdut.xcore.ph1) v(vin_drv)
let tnext = 2.25 * tper
let tend = 17 * tper
stop when time = $&tnext
tran 100p $&tend
let half = av / 2
meas tran first_edge when v(xdut.xcore.ph1)=$&half fall=2
let delay = first_edge - 2 * tper

* up: 0.8 V to 6 mV above the top tap, before the sixth sampling edge
let edge_up = 6 * tper + delay
let tnext = edge_up - tper / 2
delete all
stop when time = $&tnext
resume
alter vvin dc = 1.181
let tnext = edge_up + tper / 4
delete all
stop when time = $&tnext
resume
alter vvin dc = 1.2

* down: 1.2 V to 6 mV below the bottom tap, before the twelfth sampling edge
let edge_down = 12 * tper + delay
let tnext = edge_down - tper / 2
delete all
stop when time = $&tnext
resume
alter vvin dc = 0.819
delete all
resume

meas tran rise_at when v(therm15)=$&half rise=1 td=$&edge_up
meas tran fall_at when v(therm1)=$&half fall=1 td=$&edge_down
meas tran edge_up_check when v(xdut.xcore.ph1)=$&half fall=6
meas tran edge_down_check when v(xdut.xcore.ph1)=$&half fall=12
let up_ns = (rise_at - edge_up_check) * 1e9
let down_ns = (fall_at - edge_down_check) * 1e9
let worst = up_ns * (up_ns ge down_ns) + down_ns * (down_ns gt up_ns)

* the steps were placed from the second edge; a drifting edge means they landed elsewhere
let edge_error = abs(edge_up_check - edge_up) + abs(edge_down_check - edge_down)
if edge_error > 20p
  echo "resolve: sampling edges moved by $&edge_error s, steps misplaced"
  quit 1
end
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "valid_ns = $&worst"
.endc
.end
