Trim current shares the output common-mode budget
=================================================

The trim array conducts all the time, and in PH1 both halves of its current
discharge XP/XN together with the pair. The output common mode at the end of
PH1 has to stay at or below 1.45 V at ff_hot, which fixes the total current in
PH1 at about 29 uA for our 40 fF outputs. The gain is then the drop times the
pair's gm/Id times its share of that current, while the trim step is set by
the ratio of trim current to pair current. With units in weak inversion each
code moves about 1.6% of the trim current between the sides.

In exploratory runs at tt a trim current of 10 uA gave a step of only 0.9 mV.
Raising it to 15 uA gave 1.7 mV but cut A1 to 4.2 at tt and 3.8 at ff_hot. A
stronger-inversion pair (2/1.2 instead of 8/0.35) lowered gm/Id and gave A1
of about 3 at every corner. The cut now has 15 uA in the tail and 16 uA in
the trim array. A1 is 3.83 to 3.94 at ff_hot and the step is 1.43 to 1.52 mV at
ss_cold, so both rows miss by a few percent, in opposite directions.

To close both we would have to take the common-mode part of the trim current
off XP/XN in PH1 (for example with a matched PMOS source), or let the trim
tail follow the evaluation window, which the plan does not allow.
