Gap timer crowbar kept
======================

Each gap timer trips on an NMOS detector that fights a minimum PMOS pull-up for the length of
the gap. We tried to remove that current by putting a second PMOS, gated by the timer node, in
series with the pull-up, so that the pull-up stays off until the node has fallen by |Vtp|.

It saved less than 10 uW at tt, because the node spends most of the gap below VDD - |Vtp|,
where the PMOS gate load of the timer is on. It also moved the trip point. With 0.42 um
devices the gaps grew from 0.43 to 0.79 ns at tt. With 1.0 um devices they were 0.61 ns at
tt and 0.89 ns at ss_cold, a spread of 1.46x against 1.31x for the single pull-up, because the
series PMOS has little overdrive near the NMOS threshold at ss_cold. This is the slow trip
described in "Phase generator gaps from inverter chains", and a tail retuned for 0.43 ns at
tt would leave the ss_cold gaps above 0.6 ns.

We kept the single pull-up gated by the clock. Figures are from the schematic in the
phase_block testbench at tt and ss_cold.

A later rebuild around a detector that nothing pulls against was taken back, see "Gap timer detectors that track badly or race".
