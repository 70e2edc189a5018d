trim: step, sign, range and settling of the eight reference-pair trim arrays
* Thresholds are searched at codes 31, 32, 33, 0 and 63 on the eight split inputs. A positive
* step means a higher code raises the threshold, which is what the calibration logic assumes.
* Every bisection step sets its code and input together and reads the first conversion after
* them. The settling pass alternates codes 0 and 63 every conversion, so each of its decisions
* is the first one after a full code change, and compares the thresholds with the held ones.
.include include/core_bench.spice

.control
save v(therm1) v(therm3) v(therm5) v(therm7) v(therm9) v(therm11) v(therm13) v(therm15)
+ v(therm2) v(therm4) v(therm6) v(therm8) v(therm10) v(therm12) v(therm14)
let taps = 0.8 + 0.025 * (2 * vector(8) + 1)
let nstep = 2
let tnext = 2.25 * tper
let tend = 120 * tper
stop when time = $&tnext
tran 100p $&tend

* steps are searched to 0.06 mV, so that a 1.5 mV limit is not decided by the search grid
let nbisect = 10
let code = vector(8) * 0 + 32
source benches/ngs/set_codes.ngs
let lo = taps - 0.032
let hi = taps + 0.032
source benches/ngs/bisect_direct.ngs
let at32 = threshold

let nbisect = 7
let code = vector(8) * 0 + 33
source benches/ngs/set_codes.ngs
let lo = at32 - 0.002
let hi = at32 + 0.006
source benches/ngs/bisect_direct.ngs
let at33 = threshold

let code = vector(8) * 0 + 31
source benches/ngs/set_codes.ngs
let lo = at32 - 0.006
let hi = at32 + 0.002
source benches/ngs/bisect_direct.ngs
let at31 = threshold

* Held codes 0 and 63, and then the two in turn, each in two interleaved channels: channel 0
* near the code-63 thresholds and channel 1 near the code-0 ones. In the held passes the channel
* whose code is not its own only repeats an input near its threshold, so the inputs swing the
* same way in all three passes and the memory of that swing cancels from the settling figure.
let nchannel = 2
let nvar = 8
let vmap = vector(8)
let dmap = 2 * vector(8)
let results = vector(30)
let result_base = 0
let window_hits = 0
let channel_codes_on = 1
let nbisect = 11
let centre = vector(16)
let slice = 0
while slice < 8
  let centre[slice] = at32[slice] + 0.06
  let centre[8 + slice] = at32[slice] - 0.07
  let slice = slice + 1
end

compose channel_code values 0 0
compose halfwidth values 0.0001 0.08
source benches/ngs/interleaved_bisect.ngs
let at0 = vector(8)
let slice = 0
while slice < 8
  let at0[slice] = results[15 + 2 * slice]
  let centre[slice] = at32[slice] + 0.07
  let centre[8 + slice] = at0[slice]
  let slice = slice + 1
end

compose channel_code values 63 63
compose halfwidth values 0.08 0.0001
source benches/ngs/interleaved_bisect.ngs
let at63 = vector(8)
let slice = 0
while slice < 8
  let at63[slice] = results[2 * slice]
  let slice = slice + 1
end
if window_hits > 0
  echo "trim: $&window_hits range searches ended at their window edge"
  quit 1
end

let nbisect = 8
compose halfwidth values 0.008 0.008
let slice = 0
while slice < 8
  let centre[slice] = at63[slice]
  let centre[8 + slice] = at0[slice]
  let slice = slice + 1
end
compose channel_code values 63 0
source benches/ngs/interleaved_bisect.ngs
if window_hits > 0
  echo "trim: $&window_hits thresholds after a code change at the edge of their window"
  quit 1
end
let first63 = vector(8)
let first0 = vector(8)
let slice = 0
while slice < 8
  let first63[slice] = results[2 * slice]
  let first0[slice] = results[15 + 2 * slice]
  let slice = slice + 1
end
let settle = abs(first63 - at63) * 1000
let settle0 = abs(first0 - at0) * 1000
let settle_max = vecmax(settle) * (vecmax(settle) ge vecmax(settle0)) + vecmax(settle0) * (vecmax(settle) lt vecmax(settle0))

let up = (at33 - at32) * 1000
let down = (at32 - at31) * 1000
let range_high = (at63 - at32) * 1000
let range_low = (at32 - at0) * 1000
let polarity_errors = 8 * mean(up le 0) + 8 * mean(down le 0)
let step_min = vecmin(abs(up)) * (vecmin(abs(up)) le vecmin(abs(down))) + vecmin(abs(down)) * (vecmin(abs(up)) gt vecmin(abs(down)))
let step_max = vecmax(abs(up)) * (vecmax(abs(up)) ge vecmax(abs(down))) + vecmax(abs(down)) * (vecmax(abs(up)) lt vecmax(abs(down)))
let range_min = vecmin(range_high) * (vecmin(range_high) le vecmin(range_low)) + vecmin(range_low) * (vecmin(range_high) gt vecmin(range_low))
let average_step = mean((at63 - at0) / 63) * 1000

* a step that fills its search window is not measured
let window_hits = 8 * mean(abs(at33 - at32 - 0.006) lt 0.00005) + 8 * mean(abs(at33 - at32 + 0.002) lt 0.00005)
let window_hits = window_hits + 8 * mean(abs(at32 - at31 - 0.006) lt 0.00005) + 8 * mean(abs(at32 - at31 + 0.002) lt 0.00005)
if window_hits > 0
  echo "trim: $&window_hits step searches ended at their window edge"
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
echo "settle_error_max_mv = $&settle_max"
.endc
.end
