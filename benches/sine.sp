sine: near-Nyquist full-scale sine on the whole converter, code errors and AVDD power
.include include/top_bench.spice

* 31 cycles in 64 conversions, 121 MHz at 250 MS/s
vvin vin_drv 0 sin(1.0 0.2 {31*fs/64})

.control
set wr_singlescale
set wr_vecnames
save v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8)
+ v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
+ v(xdut.xcore.ph1) v(vin_drv) v(xdut.xcore.xp4) v(xdut.xcore.xn4) i(vavdd)
let tend = 68.5 * tper
tran 100p $&tend
let ph1 = v(xdut.xcore.ph1)
let vin = v(vin_drv)
let xp4 = v(xdut.xcore.xp4)
let xn4 = v(xdut.xcore.xn4)
wrdata sine.txt ph1 vin xp4 xn4 v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)

* supply power over the 64 judged conversions
let tfrom = 4 * tper
let tto = 68 * tper
meas tran iavdd avg i(vavdd) from=$&tfrom to=$&tto
let power = -iavdd * av * 1000
echo "avdd_power_mw = $&power"
.endc
.end
