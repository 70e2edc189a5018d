Selector channel charge dominates the VIN load
==============================================

The input selector was first sized for low resistance: lvt gates of 4.5 um
NMOS and 9 um PMOS at L = 0.35 um, about 2.1 kohm at worst at ss_cold. The
VIN load measured by the P1 block testbench (extra charge through the VIN pin
for a 10 mV step) was 72 fF in PH1 and 68 fF in the hold. An on gate carries
its whole channel charge with the input, since both of its ends follow VIN,
and the two devices alone hold about 40 fF.

The selector gates are now 1.5/0.35 and 3/0.35, and the load is 34.5 to 35.6 fF in
PH1 and 28 to 29 fF in the hold over the three corners. Their resistance is about three
times the old 2.1 kohm, so the tap-side always-on gate is not below the old
2.5 kohm. We kept the VIN load and checked the memory of a full-scale sample
instead, which stays within 0.34 mV at the input at ss_cold.
