Predriver finger width stopped the ff_hot run
=============================================

The RST2_B predriver NMOS was widened from 6.0 um in one finger to 6.6 um in two fingers of
3.3 um. The phase_block testbench then stopped at ff_hot with "Fatal: Pclm = -0.14126 is not
positive" during the BSIM4 parameter check of that device, while tt and ss_cold ran. A
7.0 um device in two fingers also stopped the ff_hot run. Three fingers of 2.2 um stopped at
ff_hot, and at tt they gave a reset 0.53 ns long with 165 ps edges, so that bin is wrong too.

We kept the device at 6.0 um in one finger, which runs at every corner, and made up the
edge with a wider final PMOS (72 um). Before a predriver or final stage is resized, its finger
width should stay one that already runs at the three corners in this cell (for example
3.87, 4.05, 4.5, 5.3 or 6.0 um for nfet_01v8).

We also saw that the drain of a PMOS with an even finger count lands on AVDD in this schematic.
The output then gets the larger diffusion. The LCLK final stage at 44.6 um in 8 fingers rose in
82.2 ps at tt, and at 46 um in 7 fingers in 80.5 ps, so the large final stages use odd counts.
