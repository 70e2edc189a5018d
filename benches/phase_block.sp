chodroop phase generator block testbench

.csparam tper={1/fs}
.csparam vsupply={vdd}

* Load on each output, wire included, with 10% margin. The P1 and P2 nets carry their gates
* plus 40 fF of clock wire, LCLK the fifteen latches plus wire, and LOGIC_CLK 10 fF of wire
* and the calibration logic's clock pins.
.param c_ph1=60f c_rst1=121f c_ph2=72f c_rst2=154f c_lclk=132f c_logic=33f

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* clock source with 50 ps edges and two digital inverters as its driver
vclk clk_src 0 pulse(0 {dvdd} 1n 50p 50p {0.5/fs-50p} {1/fs})
xdrv1p clk_mid clk_src dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 mult=1 m=1
xdrv1n clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1 m=1
xdrv2p clk clk_mid dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 mult=1 m=1
xdrv2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1 m=1

xdut clk ph1 ph2 rst1_b rst2_b lclk logic_clk avdd 0 chodroop_phase

* loads as MIM capacitors, C = 2 fF/um2 x (w+0.15)^2
xload_ph1 ph1 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_ph1/2f)-0.15} l={sqrt(c_ph1/2f)-0.15} mult=1 m=1
xload_rst1 rst1_b 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_rst1/2f)-0.15} l={sqrt(c_rst1/2f)-0.15} mult=1 m=1
xload_ph2 ph2 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_ph2/2f)-0.15} l={sqrt(c_ph2/2f)-0.15} mult=1 m=1
xload_rst2 rst2_b 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_rst2/2f)-0.15} l={sqrt(c_rst2/2f)-0.15} mult=1 m=1
xload_lclk lclk 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_lclk/2f)-0.15} l={sqrt(c_lclk/2f)-0.15} mult=1 m=1
xload_logic logic_clk 0 sky130_fd_pr__cap_mim_m3_1
+ w={sqrt(c_logic/2f)-0.15} l={sqrt(c_logic/2f)-0.15} mult=1 m=1

.tran 20p {1n+7/fs}
.save v(clk) v(ph1) v(ph2) v(rst1_b) v(rst2_b) v(lclk) v(logic_clk) i(vavdd)

.control
run

* Thresholds, and the measured period, which starts at the fall of PH2 after the third clock
* rise. The outputs lag CLK by up to half a period at 500 MS/s, so the period is taken from PH2.
let low = 0.1*vsupply
let half = 0.5*vsupply
let high = 0.9*vsupply
let settle = 1n+3*tper
let failed = 0
let anchor = -1
meas tran anchor when v(ph2)=$&half fall=1 td=$&settle
if anchor < 0
  echo "error: PH2 never falls"
  quit 1
end
let t0 = anchor-50p

* edges at half swing
let ph2_fall = -1
let ph1_rise = -1
let ph1_fall = -1
let ph2_rise = -1
let ph2_next = -1
let lclk_rise = -1
let lclk_fall = -1
let logic_rise = -1
let rst1_fall = -1
let rst1_rise = -1
let rst2_fall = -1
let rst2_rise = -1
meas tran ph2_fall when v(ph2)=$&half fall=1 td=$&t0
meas tran ph1_rise when v(ph1)=$&half rise=1 td=$&t0
meas tran ph1_fall when v(ph1)=$&half fall=1 td=$&t0
meas tran ph2_rise when v(ph2)=$&half rise=1 td=$&t0
meas tran ph2_next when v(ph2)=$&half fall=2 td=$&t0
meas tran lclk_rise when v(lclk)=$&half rise=1 td=$&t0
meas tran lclk_fall when v(lclk)=$&half fall=1 td=$&lclk_rise
meas tran logic_rise when v(logic_clk)=$&half rise=1 td=$&t0
meas tran rst1_fall when v(rst1_b)=$&half fall=1 td=$&t0
meas tran rst1_rise when v(rst1_b)=$&half rise=1 td=$&t0
meas tran rst2_fall when v(rst2_b)=$&half fall=1 td=$&t0
meas tran rst2_rise when v(rst2_b)=$&half rise=1 td=$&t0
foreach edge ph2_fall ph1_rise ph1_fall ph2_rise ph2_next lclk_rise lclk_fall logic_rise rst1_fall rst1_rise rst2_fall rst2_rise
  if $edge < 0
    echo "error: edge $edge not found"
    let failed = 1
  end
end

* time each reset spends fully asserted, below 10% of AVDD
let rst1_on = -1
let rst1_off = -1
let rst2_on = -1
let rst2_off = -1
meas tran rst1_on when v(rst1_b)=$&low fall=1 td=$&t0
meas tran rst1_off when v(rst1_b)=$&low rise=1 td=$&rst1_on
meas tran rst2_on when v(rst2_b)=$&low fall=1 td=$&t0
meas tran rst2_off when v(rst2_b)=$&low rise=1 td=$&rst2_on
foreach edge rst1_on rst1_off rst2_on rst2_off
  if $edge < 0
    echo "error: edge $edge not found"
    let failed = 1
  end
end

* Spacing between a phase crossing 10% and a reset crossing 90%. It goes negative where the
* tails of neighbouring edges overlap, which the rule at half swing below allows.
let off_ph2 = -1
let on_rst1 = -1
let off_rst1 = -1
let on_ph1 = -1
let off_ph1 = -1
let on_rst2 = -1
let off_rst2 = -1
let on_ph2 = -1
meas tran off_ph2 when v(ph2)=$&low fall=1 td=$&t0
meas tran on_rst1 when v(rst1_b)=$&high fall=1 td=$&t0
meas tran off_rst1 when v(rst1_b)=$&high rise=1 td=$&t0
meas tran on_ph1 when v(ph1)=$&low rise=1 td=$&t0
meas tran off_ph1 when v(ph1)=$&low fall=1 td=$&t0
meas tran on_rst2 when v(rst2_b)=$&high fall=1 td=$&t0
meas tran off_rst2 when v(rst2_b)=$&high rise=1 td=$&t0
meas tran on_ph2 when v(ph2)=$&low rise=1 td=$&t0
foreach edge off_ph2 on_rst1 off_rst1 on_ph1 off_ph1 on_rst2 off_rst2 on_ph2
  if $edge < 0
    echo "error: edge $edge not found"
    let failed = 1
  end
end
let margin = vector(4)
let margin[0] = on_rst1-off_ph2
let margin[1] = on_ph1-off_rst1
let margin[2] = on_rst2-off_ph1
let margin[3] = on_ph2-off_rst2

* A reset edge must sit at least 20 ps from the neighbouring phase edge, both at half swing.
let spacing = vector(4)
let spacing[0] = rst1_fall-ph2_fall
let spacing[1] = ph1_rise-rst1_rise
let spacing[2] = rst2_fall-ph1_fall
let spacing[3] = ph2_rise-rst2_rise

* every sample from t0 on, for overlapping phases or a stray reset pulse
let window = time ge t0
let ph1_on = v(ph1) gt low
let ph2_on = v(ph2) gt low
let ph1_up = v(ph1) gt half
let ph2_up = v(ph2) gt half
let rst1_act = v(rst1_b) lt half
let rst2_act = v(rst2_b) lt half
let clash = window*(ph1_on*ph2_on+rst1_act*ph1_up+rst1_act*ph2_up+rst2_act*ph1_up+rst2_act*ph2_up)

* 10-90% edges of every output, each taken as a whole from 0.2 ns after the start of the period
let edge_start = t0+0.2n
foreach node ph1 ph2 rst1_b rst2_b lclk logic_clk
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when v($node)=$&low rise=1 td=$&edge_start
  meas tran rise_high when v($node)=$&high rise=1 td=$&rise_low
  meas tran fall_high when v($node)=$&high fall=1 td=$&edge_start
  meas tran fall_low when v($node)=$&low fall=1 td=$&fall_high
  if rise_low < 0 or rise_high < 0 or fall_high < 0 or fall_low < 0
    echo "error: no full edge on $node"
    let failed = 1
  end
  let {$node}_up_ps = (rise_high-rise_low)*1e12
  let {$node}_down_ps = (fall_low-fall_high)*1e12
end

* average AVDD power over three periods, loads included
let t_end = t0+3*tper
let current = 1
meas tran current avg i(vavdd) from=$&t0 to=$&t_end
let power = -current*vsupply
if current > 0
  echo "error: no AVDD current"
  let failed = 1
end

if failed = 1
  quit 1
end

let overlap_ok = 0
if vecmin(spacing) ge 20e-12 and vecmax(clash) < 0.5
  let overlap_ok = 1
end
let gap_a = (ph1_rise-ph2_fall)*1e9
let gap_b = (ph2_rise-ph1_fall)*1e9
let ph1_width = (ph1_fall-ph1_rise)*1e9
let ph2_width = (ph2_next-ph2_rise)*1e9
let rst1_width = (rst1_rise-rst1_fall)*1e9
let rst2_width = (rst2_rise-rst2_fall)*1e9
let rst1_low = (rst1_off-rst1_on)*1e9
let rst2_low = (rst2_off-rst2_on)*1e9
let margin_min = vecmin(margin)*1e12
let spacing_min = vecmin(spacing)*1e12
let lclk_delay = (lclk_rise-ph2_fall)*1e12
let lclk_early = (ph2_rise-lclk_fall)*1e12
let logic_delay = (logic_rise-ph1_fall)*1e12
let power_uw = power*1e6

* LOGIC_CLK only clocks the calibration logic, so it stays out of the slice edge limit.
let slice_edges = vector(10)
let slice_edges[0] = ph1_up_ps
let slice_edges[1] = ph1_down_ps
let slice_edges[2] = ph2_up_ps
let slice_edges[3] = ph2_down_ps
let slice_edges[4] = rst1_b_up_ps
let slice_edges[5] = rst1_b_down_ps
let slice_edges[6] = rst2_b_up_ps
let slice_edges[7] = rst2_b_down_ps
let slice_edges[8] = lclk_up_ps
let slice_edges[9] = lclk_down_ps
let edge_worst = vecmax(slice_edges)

echo "gap_a_ns = $&gap_a"
echo "gap_b_ns = $&gap_b"
echo "ph1_ns = $&ph1_width"
echo "ph2_ns = $&ph2_width"
echo "rst1_ns = $&rst1_width"
echo "rst2_ns = $&rst2_width"
echo "rst1_low_ns = $&rst1_low"
echo "rst2_low_ns = $&rst2_low"
echo "margin_min_ps = $&margin_min"
echo "reset_margin_ps = $&spacing_min"
echo "overlap_ok = $&overlap_ok"
echo "ph1_rise_ps = $&ph1_up_ps"
echo "ph1_fall_ps = $&ph1_down_ps"
echo "ph2_rise_ps = $&ph2_up_ps"
echo "ph2_fall_ps = $&ph2_down_ps"
echo "rst1_rise_ps = $&rst1_b_up_ps"
echo "rst1_fall_ps = $&rst1_b_down_ps"
echo "rst2_rise_ps = $&rst2_b_up_ps"
echo "rst2_fall_ps = $&rst2_b_down_ps"
echo "lclk_rise_ps = $&lclk_up_ps"
echo "lclk_fall_ps = $&lclk_down_ps"
echo "logic_rise_ps = $&logic_clk_up_ps"
echo "logic_fall_ps = $&logic_clk_down_ps"
echo "edge_max_ps = $&edge_worst"
echo "lclk_delay_ps = $&lclk_delay"
echo "lclk_early_ps = $&lclk_early"
echo "logic_delay_ps = $&logic_delay"
echo "avdd_power_uw = $&power_uw"

.endc

.end
