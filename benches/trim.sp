trim: step, sign and range of the eight reference-pair trim arrays
* Thresholds are searched at codes 31, 32, 33, 0 and 63 on the eight split inputs. A positive
* step means a higher code raises the threshold, which is what the calibration logic assumes.
.include include/core_bench.spice

.control
save v(therm1) v(therm3) v(therm5) v(therm7) v(therm9) v(therm11) v(therm13) v(therm15)
+ v(therm2) v(therm4) v(therm6) v(therm8) v(therm10) v(therm12) v(therm14)
let taps = 0.8 + 0.025 * (2 * vector(8) + 1)
let nstep = 2
let tnext = 2.25 * tper
let tend = 82 * tper
stop when time = $&tnext
tran 100p $&tend

let nbisect = 8
let code = vector(8) * 0 + 32
source benches/ngs/set_codes.ngs
let lo = taps - 0.032
let hi = taps + 0.032
source benches/ngs/bisect_direct.ngs
let at32 = threshold

let nbisect = 6
let code = vector(8) * 0 + 33
source benches/ngs/set_codes.ngs
let lo = at32 - 0.008
let hi = at32 + 0.008
source benches/ngs/bisect_direct.ngs
let at33 = threshold

let code = vector(8) * 0 + 31
source benches/ngs/set_codes.ngs
let lo = at32 - 0.008
let hi = at32 + 0.008
source benches/ngs/bisect_direct.ngs
let at31 = threshold

let nbisect = 9
let code = vector(8) * 0
source benches/ngs/set_codes.ngs
let lo = at32 - 0.15
let hi = at32 + 0.01
source benches/ngs/bisect_direct.ngs
let at0 = threshold

let code = vector(8) * 0 + 63
source benches/ngs/set_codes.ngs
let lo = at32 - 0.01
let hi = at32 + 0.15
source benches/ngs/bisect_direct.ngs
let at63 = threshold

let up = (at33 - at32) * 1000
let down = (at32 - at31) * 1000
let range_high = (at63 - at32) * 1000
let range_low = (at32 - at0) * 1000
let polarity_errors = 8 * mean(up le 0) + 8 * mean(down le 0)
let step_min = vecmin(abs(up)) * (vecmin(abs(up)) le vecmin(abs(down))) + vecmin(abs(down)) * (vecmin(abs(up)) gt vecmin(abs(down)))
let step_max = vecmax(abs(up)) * (vecmax(abs(up)) ge vecmax(abs(down))) + vecmax(abs(down)) * (vecmax(abs(up)) lt vecmax(abs(down)))
let range_min = vecmin(range_high) * (vecmin(range_high) le vecmin(range_low)) + vecmin(range_low) * (vecmin(range_high) gt vecmin(range_low))
let average_step = mean((at63 - at0) / 63) * 1000

* a range that fills its search window is not measured
let window_hits = 8 * mean(abs(at0 - at32 + 0.15) lt 0.0005) + 8 * mean(abs(at63 - at32 - 0.15) lt 0.0005)
if window_hits > 0
  echo "trim: $&window_hits range searches ended at their window edge"
  quit 1
end
let slice = 0
while slice < 8
  let number = slice + 1
  let value = up[slice]
  echo "step_up_mv_$&number = $&value"
  let value = down[slice]
  echo "step_down_mv_$&number = $&value"
  let value = range_low[slice]
  echo "range_low_mv_$&number = $&value"
  let value = range_high[slice]
  echo "range_high_mv_$&number = $&value"
  let slice = slice + 1
end
let step_signed = vecmin(up)
echo "step_signed_min_mv = $&step_signed"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "average_step_mv = $&average_step"
echo "range_min_mv = $&range_min"
echo "polarity_errors = $&polarity_errors"
.endc
.end
