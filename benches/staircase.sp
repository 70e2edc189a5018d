staircase: the input stepped up and down through the sixteen code centres, one conversion each
.include include/top_bench.spice

vvin vin_drv 0 dc 0.8125

.control
set wr_singlescale
set wr_vecnames
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
+ v(xdut.xcore.ph1) v(vin_drv)
let nstep = 1
let tnext = 2.25 * tper
let tend = 36.5 * tper
stop when time = $&tnext
tran 100p $&tend

* each level is set just after a sampling edge and held for one conversion
let level = 0
while level < 32
  let code = level * (level lt 16) + (31 - level) * (level ge 16)
  let value = 0.8125 + 0.025 * code
  alter vvin dc = $&value
  source benches/ngs/advance.ngs
  let level = level + 1
end
delete all
resume
let ph1 = v(xdut.xcore.ph1)
let vin = v(vin_drv)
wrdata staircase.txt ph1 vin v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
.endc
.end
