* Stimulus for benches of the chodroop top: the deck drives vin_drv, code 32 everywhere

.include ../../spice/chodroop.spice

xdut vin vrefp vrefn bias clk cal trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_5 trim2_4
+ trim2_3 trim2_2 trim2_1 trim2_0 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_5 trim4_4
+ trim4_3 trim4_2 trim4_1 trim4_0 trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_5 trim6_4
+ trim6_3 trim6_2 trim6_1 trim6_0 trim7_5 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim8_5 trim8_4
+ trim8_3 trim8_2 trim8_1 trim8_0 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 logic_clk avdd 0 chodroop

* input through 200 ohm
rvin vin_drv vin 200

.param ripple_amp=0
vavdd_sense avdd_src avdd dc 0 sin(0 {ripple_amp} 100meg)

* KLU and device bypass run the whole converter about twice as fast as the default solver,
* with the same decisions and thresholds within 0.03 mV on the trim bench
.options klu bypass=1

* supplies
vavdd avdd_src 0 {vdd}
vdvdd dvdd 0 {dvdd}

* ladder ends through 10 ohm
vrefp vrefp_drv 0 1.2
rrefp vrefp_drv vrefp 10
vrefn vrefn_drv 0 0.8
rrefn vrefn_drv vrefn 10

* tail bias: 1 uA for each P1 into the diodes on BIAS, from AVDD so that it counts in the
* supply power, with 10 Mohm of source resistance and 1 kohm of wire
ibias avdd_src bias_src 8u
rbias_out bias_src 0 10meg
rbias_wire bias_src bias 1k

* clock: 50 ps source edges, squared up by two kit inverters on the digital rail
vclk clk_drv 0 pulse(0 {dvdd} {0.5/fs} 50p 50p {0.5/fs-50p} {1/fs})
xclkbuf1 clk_drv clk_b dvdd 0 bench_inv
xclkbuf2 clk_b clk dvdd 0 bench_inv

* calibration select and trim codes, static levels through 1 kohm
vcal cal_drv 0 dc 0
rcal cal_drv cal 1k
vt15 trim1_5_drv 0 dc {dvdd}
rt15 trim1_5_drv trim1_5 1k
vt14 trim1_4_drv 0 dc 0
rt14 trim1_4_drv trim1_4 1k
vt13 trim1_3_drv 0 dc 0
rt13 trim1_3_drv trim1_3 1k
vt12 trim1_2_drv 0 dc 0
rt12 trim1_2_drv trim1_2 1k
vt11 trim1_1_drv 0 dc 0
rt11 trim1_1_drv trim1_1 1k
vt10 trim1_0_drv 0 dc 0
rt10 trim1_0_drv trim1_0 1k
vt25 trim2_5_drv 0 dc {dvdd}
rt25 trim2_5_drv trim2_5 1k
vt24 trim2_4_drv 0 dc 0
rt24 trim2_4_drv trim2_4 1k
vt23 trim2_3_drv 0 dc 0
rt23 trim2_3_drv trim2_3 1k
vt22 trim2_2_drv 0 dc 0
rt22 trim2_2_drv trim2_2 1k
vt21 trim2_1_drv 0 dc 0
rt21 trim2_1_drv trim2_1 1k
vt20 trim2_0_drv 0 dc 0
rt20 trim2_0_drv trim2_0 1k
vt35 trim3_5_drv 0 dc {dvdd}
rt35 trim3_5_drv trim3_5 1k
vt34 trim3_4_drv 0 dc 0
rt34 trim3_4_drv trim3_4 1k
vt33 trim3_3_drv 0 dc 0
rt33 trim3_3_drv trim3_3 1k
vt32 trim3_2_drv 0 dc 0
rt32 trim3_2_drv trim3_2 1k
vt31 trim3_1_drv 0 dc 0
rt31 trim3_1_drv trim3_1 1k
vt30 trim3_0_drv 0 dc 0
rt30 trim3_0_drv trim3_0 1k
vt45 trim4_5_drv 0 dc {dvdd}
rt45 trim4_5_drv trim4_5 1k
vt44 trim4_4_drv 0 dc 0
rt44 trim4_4_drv trim4_4 1k
vt43 trim4_3_drv 0 dc 0
rt43 trim4_3_drv trim4_3 1k
vt42 trim4_2_drv 0 dc 0
rt42 trim4_2_drv trim4_2 1k
vt41 trim4_1_drv 0 dc 0
rt41 trim4_1_drv trim4_1 1k
vt40 trim4_0_drv 0 dc 0
rt40 trim4_0_drv trim4_0 1k
vt55 trim5_5_drv 0 dc {dvdd}
rt55 trim5_5_drv trim5_5 1k
vt54 trim5_4_drv 0 dc 0
rt54 trim5_4_drv trim5_4 1k
vt53 trim5_3_drv 0 dc 0
rt53 trim5_3_drv trim5_3 1k
vt52 trim5_2_drv 0 dc 0
rt52 trim5_2_drv trim5_2 1k
vt51 trim5_1_drv 0 dc 0
rt51 trim5_1_drv trim5_1 1k
vt50 trim5_0_drv 0 dc 0
rt50 trim5_0_drv trim5_0 1k
vt65 trim6_5_drv 0 dc {dvdd}
rt65 trim6_5_drv trim6_5 1k
vt64 trim6_4_drv 0 dc 0
rt64 trim6_4_drv trim6_4 1k
vt63 trim6_3_drv 0 dc 0
rt63 trim6_3_drv trim6_3 1k
vt62 trim6_2_drv 0 dc 0
rt62 trim6_2_drv trim6_2 1k
vt61 trim6_1_drv 0 dc 0
rt61 trim6_1_drv trim6_1 1k
vt60 trim6_0_drv 0 dc 0
rt60 trim6_0_drv trim6_0 1k
vt75 trim7_5_drv 0 dc {dvdd}
rt75 trim7_5_drv trim7_5 1k
vt74 trim7_4_drv 0 dc 0
rt74 trim7_4_drv trim7_4 1k
vt73 trim7_3_drv 0 dc 0
rt73 trim7_3_drv trim7_3 1k
vt72 trim7_2_drv 0 dc 0
rt72 trim7_2_drv trim7_2 1k
vt71 trim7_1_drv 0 dc 0
rt71 trim7_1_drv trim7_1 1k
vt70 trim7_0_drv 0 dc 0
rt70 trim7_0_drv trim7_0 1k
vt85 trim8_5_drv 0 dc {dvdd}
rt85 trim8_5_drv trim8_5 1k
vt84 trim8_4_drv 0 dc 0
rt84 trim8_4_drv trim8_4 1k
vt83 trim8_3_drv 0 dc 0
rt83 trim8_3_drv trim8_3 1k
vt82 trim8_2_drv 0 dc 0
rt82 trim8_2_drv trim8_2 1k
vt81 trim8_1_drv 0 dc 0
rt81 trim8_1_drv trim8_1 1k
vt80 trim8_0_drv 0 dc 0
rt80 trim8_0_drv trim8_0 1k

* controller input loads on the decisions and the logic clock
cload_logic_clk logic_clk 0 20f
cload1 therm1 0 5f
cload2 therm2 0 5f
cload3 therm3 0 5f
cload4 therm4 0 5f
cload5 therm5 0 5f
cload6 therm6 0 5f
cload7 therm7 0 5f
cload8 therm8 0 5f
cload9 therm9 0 5f
cload10 therm10 0 5f
cload11 therm11 0 5f
cload12 therm12 0 5f
cload13 therm13 0 5f
cload14 therm14 0 5f
cload15 therm15 0 5f

.subckt bench_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

.csparam tper = {1/fs}
.csparam dv = {dvdd}
.csparam av = {vdd}
