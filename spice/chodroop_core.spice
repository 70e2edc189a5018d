* chodroop core: ladder, eight slices, phase generator, one VIN a slice

.include chodroop_slice.spice

.subckt chodroop_core VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VREFP VREFN BIAS CLK CAL TRIM1_5 TRIM1_4
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_5 TRIM3_4
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_5 TRIM5_4
+ TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_5 TRIM7_4
+ TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0 THERM15 THERM14
+ THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ LOGIC_CLK AVDD AVSS

xladder VREFP VREFN TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 AVSS
+ chodroop_ladder
xphase CLK PH1 PH2 RST1_B RST2_B LCLK LOGIC_CLK AVDD AVSS chodroop_phase

* slice k: tap 2k-1, trim references on the even taps around it
xslice1 VIN1 TAP1 TAP2 VREFN TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 CAL BIAS
+ XP2 XN2 XP1 XN1 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM1 THERM2 AVDD AVSS chodroop_slice
xslice2 VIN2 TAP3 TAP4 TAP2 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CAL BIAS
+ XP3 XN3 XP2 XN2 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM3 THERM4 AVDD AVSS chodroop_slice
xslice3 VIN3 TAP5 TAP6 TAP4 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 CAL BIAS
+ XP4 XN4 XP3 XN3 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM5 THERM6 AVDD AVSS chodroop_slice
xslice4 VIN4 TAP7 TAP8 TAP6 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 CAL BIAS
+ XP5 XN5 XP4 XN4 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM7 THERM8 AVDD AVSS chodroop_slice
xslice5 VIN5 TAP9 TAP10 TAP8 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 CAL BIAS
+ XP6 XN6 XP5 XN5 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM9 THERM10 AVDD AVSS chodroop_slice
xslice6 VIN6 TAP11 TAP12 TAP10 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 CAL BIAS
+ XP7 XN7 XP6 XN6 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM11 THERM12 AVDD AVSS chodroop_slice
xslice7 VIN7 TAP13 TAP14 TAP12 TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 CAL BIAS
+ XP8 XN8 XP7 XN7 PH1 RST1_B PH2 RST2_B LCLK LCLK THERM13 THERM14 AVDD AVSS chodroop_slice
xslice8 VIN8 TAP15 VREFP TAP14 TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0 CAL BIAS
+ AVSS AVSS XP8 XN8 PH1 RST1_B PH2 RST2_B LCLK AVSS THERM15 NC_THERM16 AVDD AVSS chodroop_slice

* The top interpolating branch has no upper neighbour: its B half is tied off and its latch held
* in reset. P1[1] has no slice below, so a dummy half pair gives it the same load as the others.
xdummy XP1 XN1 AVSS AVSS AVSS AVSS YP_DUMMY YN_DUMMY AVDD AVSS chodroop_pre2i
cwire_dummy_p XP1 AVSS 3f
cwire_dummy_n XN1 AVSS 3f

* Its phase inputs are tied low, so the dummy never conducts. P1[1] holds during PH2, and what
* the idle dummy leaves out is mostly the common-mode kick that an evaluating half pair puts on
* the held outputs.

* tap and bias wiring estimates: an odd tap runs about 50 um to its own P1, an even tap about
* 100 um to the trim arrays of the two slices beside it, and the bias line 320 um along all eight
cwire_tap1 TAP1 AVSS 5f
cwire_tap3 TAP3 AVSS 5f
cwire_tap5 TAP5 AVSS 5f
cwire_tap7 TAP7 AVSS 5f
cwire_tap9 TAP9 AVSS 5f
cwire_tap11 TAP11 AVSS 5f
cwire_tap13 TAP13 AVSS 5f
cwire_tap15 TAP15 AVSS 5f
cwire_tap2 TAP2 AVSS 10f
cwire_tap4 TAP4 AVSS 10f
cwire_tap6 TAP6 AVSS 10f
cwire_tap8 TAP8 AVSS 10f
cwire_tap10 TAP10 AVSS 10f
cwire_tap12 TAP12 AVSS 10f
cwire_tap14 TAP14 AVSS 10f
cwire_refp VREFP AVSS 5f
cwire_refn VREFN AVSS 5f
cwire_bias BIAS AVSS 40f

* clock wiring estimates: about 320 um of metal 3 along eight slices at 0.12 fF/um
cwire_ph1 PH1 AVSS 40f
cwire_ph2 PH2 AVSS 40f
cwire_rst1 RST1_B AVSS 40f
cwire_rst2 RST2_B AVSS 40f
cwire_lclk LCLK AVSS 40f
cwire_logic_clk LOGIC_CLK AVSS 10f

* output wiring estimates to the controller
cwire_therm1 THERM1 AVSS 5f
cwire_therm2 THERM2 AVSS 5f
cwire_therm3 THERM3 AVSS 5f
cwire_therm4 THERM4 AVSS 5f
cwire_therm5 THERM5 AVSS 5f
cwire_therm6 THERM6 AVSS 5f
cwire_therm7 THERM7 AVSS 5f
cwire_therm8 THERM8 AVSS 5f
cwire_therm9 THERM9 AVSS 5f
cwire_therm10 THERM10 AVSS 5f
cwire_therm11 THERM11 AVSS 5f
cwire_therm12 THERM12 AVSS 5f
cwire_therm13 THERM13 AVSS 5f
cwire_therm14 THERM14 AVSS 5f
cwire_therm15 THERM15 AVSS 5f
.ends chodroop_core
