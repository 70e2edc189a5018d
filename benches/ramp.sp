ramp: thresholds and DNL of the whole converter on a slow ramp after trim
.include include/top_bench.spice

vvin vin_drv 0 dc 1.0

.control
set wr_singlescale
set wr_vecnames
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
+ v(xdut.xcore.ph1) v(vin_drv)
let nstep = 2
let tnext = 2.25 * tper
let tend = 227 * tper
stop when time = $&tnext
tran 100p $&tend

* trim first, with the input parked at mid-scale
source benches/ngs/trim_search.ngs

* 1.25 mV a conversion over +-8.125 mV around every nominal threshold, 8.75 mV steps between,
* each level set just after a sampling edge
let nstep = 1
let comparator = 1
while comparator <= 15
  let level = 0
  while level < 14
    let value = 0.8 + 0.025 * comparator + 0.00125 * (level - 6.5)
    alter vvin dc = $&value
    source benches/ngs/advance.ngs
    let level = level + 1
  end
  let comparator = comparator + 1
end
delete all
resume
let ph1 = v(xdut.xcore.ph1)
let vin = v(vin_drv)
wrdata ramp.txt ph1 vin v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
let saturated_count = mean(saturated) * 8
echo "saturated_codes = $&saturated_count"
.endc
.end
