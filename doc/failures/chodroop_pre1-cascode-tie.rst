Tied cascode sources in the trim array
======================================

The A units of the trim array drain to DPT and the B units to DNT, and each
node reaches DP or DN through an lvt cascode with its gate on AVDD. Outside
PH1 the pull-ups hold DP and DN at AVDD, so the cascode currents, and with
them DPT and DNT, follow the trim code. A code change in the hold had to move
the low-current node by tens of millivolts through a small gm, and at ss_cold
that took most of the 1.4 ns before the next PH1.

We now tie DPT to DNT while EN is low, that is from the end of PH1 until gap A
starts. While they are tied the two cascodes share the fixed current of the trim
tail (20 uA then, 22 uA now), and ST does not move either because 64 units sit on each reference line
whatever the code. A code change in the hold therefore moves neither node. In
gap A the tie opens and the nodes split to their code levels, the same way in
every cycle, so the state at the start of PH1 no longer depends on the
previous code. The tie is a transmission gate (MEQTN, MEQTP). TIE is EN
inverted once more, so the tie closes only after the drain switches have
opened.

Three versions failed on the way:

* A PMOS alone on PH1_D gave 0.02 mV at tt but left ss_cold at 0.50 mV. DPT
  and DNT sit at about 0.75 V at ss_cold, and with its well on AVDD the PMOS
  does not turn on there. The lvt NMOS was added for that corner.
* A 1.5 um NMOS gated by PH1_B slowed the edges of the drain switches. A1 at
  tap 1 fell by 3% at ss_cold and to 3.99 at ff_hot. The NMOS is now at the
  minimum lvt size and has its own inverter.
* With the tie held until PH1 started, the step at ss_cold fell from 1.55 to
  1.41 mV. The cascode sources then split during PH1, and the charge that
  takes (about the cascode's C/gm of 0.13 ns out of the 1.6 ns of PH1) is lost
  from the trim current. Opening the tie at the start of gap A gives them
  0.4 ns to split before PH1 and the step came back to 1.51 mV.

The tie's inverter costs about 2 uW at tt. The 1 uA bleeds on DPT and DNT
were removed to stay within the P1 power, because with the tie they no longer
help the settling. Without them the memory of a full-scale previous sample
rose from 0.26 to 0.33 mV at the input at tt, and from 0.23 to 0.32 mV at
ss_cold.

P1 block testbench, schematic, with the 370 ohm ladder stand-ins:

+-------------------------------+-------+---------+--------+
| Figure                        | tt    | ss_cold | ff_hot |
+===============================+=======+=========+========+
| code_settle_mv, before        | 0.12  | 0.49    | 0.05   |
+-------------------------------+-------+---------+--------+
| code_settle_mv, tied          | 0.004 | 0.15    | 0.008  |
+-------------------------------+-------+---------+--------+
| trim_step_min_mv, tied        | 1.66  | 1.51    | 1.78   |
+-------------------------------+-------+---------+--------+
| power_uw, before              | 64.4  | 55.6    | 80.3   |
+-------------------------------+-------+---------+--------+
| power_uw, tied                | 63.9  | 54.7    | 80.9   |
+-------------------------------+-------+---------+--------+
