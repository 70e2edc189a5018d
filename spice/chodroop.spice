* chodroop top: the core with its eight inputs joined by the input bus

.include chodroop_core.spice

.subckt chodroop VIN VREFP VREFN BIAS CLK CAL TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_5
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_5
+ TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM6_5
+ TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 TRIM8_5
+ TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0 THERM15 THERM14 THERM13 THERM12 THERM11 THERM10 THERM9
+ THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 LOGIC_CLK AVDD AVSS

xcore VIN VIN VIN VIN VIN VIN VIN VIN VREFP VREFN BIAS CLK CAL TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1
+ TRIM1_0 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1
+ TRIM3_0 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_5 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1
+ TRIM5_0 TRIM6_5 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_5 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1
+ TRIM7_0 TRIM8_5 TRIM8_4 TRIM8_3 TRIM8_2 TRIM8_1 TRIM8_0 THERM15 THERM14 THERM13 THERM12 THERM11
+ THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 LOGIC_CLK AVDD AVSS
+ chodroop_core

* input bus estimate, 0.6 mm of metal along eight slices
cwire_vin VIN AVSS 80f
.ends chodroop
