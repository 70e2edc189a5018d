offset: threshold offset of the eight main comparators before and after trim
* Split inputs, one 200 ohm source a slice, so the eight direct thresholds are searched together.
.include include/core_bench.spice

.control
save v(therm1) v(therm3) v(therm5) v(therm7) v(therm9) v(therm11) v(therm13) v(therm15)
+ v(therm2) v(therm4) v(therm6) v(therm8) v(therm10) v(therm12) v(therm14)
let taps = 0.8 + 0.025 * (2 * vector(8) + 1)
let nstep = 2
let tnext = 2.25 * tper
let tend = 50 * tper
stop when time = $&tnext
tran 100p $&tend

* before trim, code 32
let nbisect = 9
let lo = taps - 0.064
let hi = taps + 0.064
source benches/ngs/bisect_direct.ngs
let before = (threshold - taps) * 1000
let before_hits = 8 * mean(abs(before) gt 63.5)

* binary trim search in CAL, then the thresholds again
source benches/ngs/trim_search.ngs
let nbisect = 7
let lo = taps - 0.02
let hi = taps + 0.02
source benches/ngs/bisect_direct.ngs
let after = (threshold - taps) * 1000
let after_hits = 8 * mean(abs(after) gt 19.5)

let slice = 0
while slice < 8
  let number = slice + 1
  let value = before[slice]
  echo "offset_before_mv_$&number = $&value"
  let value = after[slice]
  echo "offset_after_mv_$&number = $&value"
  let value = code[slice]
  echo "trim_code_$&number = $&value"
  let slice = slice + 1
end
let saturated_count = mean(saturated) * 8
echo "saturated_codes = $&saturated_count"

* a threshold at the edge of its search window was not found, so its figure is not printed
if before_hits > 0
  echo "offset: $&before_hits thresholds before trim at the edge of the search window"
  quit 1
end
let before_rms = sqrt(mean(before * before))
echo "before_trim_rms_mv = $&before_rms"
if after_hits > 0
  echo "offset: $&after_hits thresholds after trim at the edge of the search window"
  quit 1
end
let after_max = vecmax(abs(after))
echo "after_trim_max_mv = $&after_max"
.endc
.end
