ripple: shift of all fifteen thresholds under a 50 mV, 100 MHz ripple on AVDD
* A 100 MHz ripple repeats every five conversions at 250 MS/s, so five interleaved bisections
* give every threshold at every ripple phase. Without ripple two interleaved bisections over
* +-30 mV find the quiet thresholds, and the ripple passes then search +-10 mV around them.
* Direct thresholds are searched on their own inputs, interpolated ones with both neighbours at
* one level, in two passes of alternate pairs.
.include include/core_bench.spice

.control
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
let results = vector(150)
let quiet = vector(15)
let channel_codes_on = 0
let window_hits = 0
* the first pass finds the quiet thresholds, the second the shifts under ripple
let passes = 2
let ripple = 0
while ripple < passes
  let nchannel = 2
  let nbisect = 8
  let halfwidth = vector(2) * 0 + 0.03
  if ripple > 0
    alterparam ripple_amp = 0.05
    reset
    let nchannel = 5
    let nbisect = 7
    let halfwidth = vector(5) * 0 + 0.01
  end
  let result_base = ripple * 75
  delete all
  let tnext = 2.25 * tper
  let tend = 120 * tper
  stop when time = $&tnext
  tran 100p $&tend

  * direct comparators, each on its own input
  let nvar = 8
  let vmap = vector(8)
  let dmap = 2 * vector(8)
  let nominal = 0.8 + 0.025 * (2 * vector(8) + 1)
  source benches/ngs/ripple_centres.ngs
  source benches/ngs/interleaved_bisect.ngs

  * interpolated comparators 2, 6, 10, 14: slices 1-2, 3-4, 5-6, 7-8 joined
  let nvar = 4
  let vmap = floor(vector(8) / 2)
  let dmap = 4 * vector(8) + 1
  let nominal = 0.8 + 0.025 * (4 * vector(8) + 2)
  source benches/ngs/ripple_centres.ngs
  source benches/ngs/interleaved_bisect.ngs

  * interpolated comparators 4, 8, 12: slices 2-3, 4-5, 6-7 joined, 1 and 8 parked
  let nvar = 3
  let vmap = floor((vector(8) - 1) / 2)
  let vmap[7] = -1
  let dmap = 4 * vector(8) + 3
  let nominal = 0.8 + 0.025 * (4 * vector(8) + 4)
  source benches/ngs/ripple_centres.ngs
  source benches/ngs/interleaved_bisect.ngs

  * quiet thresholds, the mean of the ripple-free channels
  if ripple eq 0
    let comparator = 0
    while comparator < 15
      let total = 0
      let channel = 0
      while channel < nchannel
        let total = total + results[channel * 15 + comparator]
        let channel = channel + 1
      end
      let quiet[comparator] = total / nchannel
      let comparator = comparator + 1
    end
  end
  let ripple = ripple + 1
end

if window_hits > 0
  echo "ripple: $&window_hits thresholds at the edge of their search window"
  quit 1
end

* shift against the mean of the two ripple-free searches
let shift_max = 0
let spread_max = 0
let comparator = 0
while comparator < 15
  let spread = abs(results[comparator] - results[15 + comparator]) * 1000
  let spread_max = spread * (spread gt spread_max) + spread_max * (spread le spread_max)
  let channel = 0
  while channel < 5
    let shift = abs(results[75 + channel * 15 + comparator] - quiet[comparator]) * 1000
    let shift_max = shift * (shift gt shift_max) + shift_max * (shift le shift_max)
    let channel = channel + 1
  end
  let comparator = comparator + 1
end

* systematic interpolation error: an interpolated threshold against its neighbours' mean
let interp_max = 0
let pair = 1
while pair < 15
  let error = abs(quiet[pair] - (quiet[pair - 1] + quiet[pair + 1]) / 2) * 1000
  let interp_max = error * (error gt interp_max) + interp_max * (error le interp_max)
  let pair = pair + 2
end

let comparator = 0
while comparator < 15
  let number = comparator + 1
  let value = (quiet[comparator] - 0.8 - 0.025 * number) * 1000
  echo "threshold_error_mv_$&number = $&value"
  let comparator = comparator + 1
end
echo "repeat_spread_mv = $&spread_max"
echo "interp_error_max_mv = $&interp_max"
echo "shift_max_mv = $&shift_max"
.endc
.end
