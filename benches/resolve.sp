resolve: full-scale steps landing half a period before the sampling edge, 6 mV past the end thresholds
* The top comparator sees a step up from the bottom of the range, the bottom one a step down
* from the top. Each figure runs from the sampling edge (PH1 falling) to its decision at mid-rail.
* The ladder current moves the end taps a few mV from their ideal values, so both thresholds are
* first found at the corner and each step lands 6 mV beyond the one that it crosses.
.include include/top_bench.spice

* the input starts at the middle of the top threshold's search window
vvin vin_drv 0 dc 1.175

.control
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
+ v(xdut.xcore.ph1) v(vin_drv)
let nstep = 2
let tnext = 2.25 * tper
let tend = 44 * tper
stop when time = $&tnext
tran 100p $&tend
let half = av / 2
let first_edge = -1
meas tran first_edge when v(xdut.xcore.ph1)=$&half fall=2
if first_edge < 0
  echo "resolve: no sampling edge in the first two periods"
  quit 1
end
let delay = first_edge - 2 * tper

* Thresholds: eight steps of two conversions over +-25.6 mV around each ideal tap leave a
* 0.2 mV bracket. The input is parked for a conversion at the bottom window before its search,
* so that no step of the search is the first conversion after a full-scale move.
let window = 0.0256
let nbisect = 8
let comparator = 14
let lo = 1.175 - window
let hi = 1.175 + window
source benches/ngs/bisect_single_input.ngs
let threshold_top = threshold

alter vvin dc = 0.825
let nstep = 1
source benches/ngs/advance.ngs
let nstep = 2
let comparator = 0
let lo = 0.825 - window
let hi = 0.825 + window
source benches/ngs/bisect_single_input.ngs
let threshold_bottom = threshold

* a threshold at the edge of its window was not found
let top_off = abs(threshold_top - 1.175)
let bottom_off = abs(threshold_bottom - 0.825)
if top_off > window - 0.0005 or bottom_off > window - 0.0005
  echo "resolve: a threshold at the edge of its search window, $&threshold_top and $&threshold_bottom V"
  quit 1
end

* up: from the bottom of the range to 6 mV above the top threshold, before the 38th sampling edge
alter vvin dc = 0.8
let edge_up = 38 * tper + delay
let tnext = edge_up - tper / 2
delete all
stop when time = $&tnext
resume
let level = threshold_top + 0.006
alter vvin dc = $&level
let tnext = edge_up + tper / 4
delete all
stop when time = $&tnext
resume
alter vvin dc = 1.2

* down: from the top of the range to 6 mV below the bottom threshold, before the 41st
let edge_down = 41 * tper + delay
let tnext = edge_down - tper / 2
delete all
stop when time = $&tnext
resume
let level = threshold_bottom - 0.006
alter vvin dc = $&level
delete all
resume

let rise_at = -1
let fall_at = -1
let edge_up_check = -1
let edge_down_check = -1
meas tran rise_at when v(therm15)=$&half rise=1 td=$&edge_up
meas tran fall_at when v(therm1)=$&half fall=1 td=$&edge_down
meas tran edge_up_check when v(xdut.xcore.ph1)=$&half fall=38
meas tran edge_down_check when v(xdut.xcore.ph1)=$&half fall=41
if rise_at < 0 or fall_at < 0 or edge_up_check < 0 or edge_down_check < 0
  echo "resolve: a decision or a sampling edge after the steps is missing"
  quit 1
end

* the steps were placed from the second edge; a drifting edge means they landed elsewhere
let edge_error = abs(edge_up_check - edge_up) + abs(edge_down_check - edge_down)
if edge_error > 20p
  echo "resolve: sampling edges moved by $&edge_error s, steps misplaced"
  quit 1
end
let up_ns = (rise_at - edge_up_check) * 1e9
let down_ns = (fall_at - edge_down_check) * 1e9
let both = vector(2)
let both[0] = up_ns
let both[1] = down_ns
let worst = vecmax(both)
echo "threshold_top_v = $&threshold_top"
echo "threshold_bottom_v = $&threshold_bottom"
echo "up_ns = $&up_ns"
echo "down_ns = $&down_ns"
echo "valid_ns = $&worst"
.endc
.end
