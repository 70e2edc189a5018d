* chodroop main-branch slice: P1, direct P2 and latch, interpolating P2 above and its latch

.subckt chodroop_slice VIN TAP TREF_HI TREF_LO TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VBIAS
+ XPU XNU XP XN PH1 RST1_B PH2 RST2_B LCLK LCLK_I THERM_DIRECT THERM_INTERP AVDD AVSS

xpre1 VIN TAP TREF_HI TREF_LO TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL PH1 RST1_B VBIAS XP XN AVDD AVSS
+ chodroop_pre1

* direct branch
xpre2 XP XN PH2 RST2_B YPD YND AVDD AVSS chodroop_pre2
xlatch_direct YPD YND LCLK THERM_DIRECT QBD AVDD AVSS chodroop_latch

* interpolating branch, A half on this P1 and B half on the one above
xpre2i XP XN XPU XNU PH2 RST2_B YPI YNI AVDD AVSS chodroop_pre2i
xlatch_interp YPI YNI LCLK_I THERM_INTERP QBI AVDD AVSS chodroop_latch

* Wire estimates for the converter benches, which still simulate this schematic. LVS of the
* drawn slice takes a copy without them (build/chodroop_slice_drawn.spice, made by make layout).
cwire_xp XP AVSS 6f
cwire_xn XN AVSS 6f
cwire_xpu XPU AVSS 3f
cwire_xnu XNU AVSS 3f
cwire_ypd YPD AVSS 2f
cwire_ynd YND AVSS 2f
cwire_ypi YPI AVSS 2f
cwire_yni YNI AVSS 2f
.ends chodroop_slice
