Attempts at the slice decision time
===================================

The slice's own row asks for the direct latch's decision within 3.65 ns of the sampling edge
after a full-scale step that leaves 6 mV of overdrive, on the extracted slice, with phases from
kit inverters and trim code 32. On the schematic slice it is met: 2.19 ns at tt, 2.29 ns at
ss_cold and 2.19 ns at ff_hot.

Attempt 1
---------

The first placement put P1's phase and selector logic past the trim array, 90 to 130 fF of
wiring away from the devices it drives. PH1_B and EN lagged PH1 by up to a nanosecond, P1
integrated for only part of PH1, and every corner gave a wrong decision (no figure). See "Slice
local clocks too weak for the drawn wiring".

Attempt 2
---------

The logic was moved beside P1's core, P1's phase inverter was made three times wider and its
delayed-phase inverter, enable gate and tie inverter twice as wide, and the output pairs were
given adjacent tracks with an empty track on either side. PH1_B now falls within 0.6 ns of PH1
and P1 integrates through PH1. The step down decides right, but the step up to 6 mV above the
tap still decides wrong at tt: the drawn slice has a systematic input-referred offset between 6
and 12 mV (XN carries 1.3 fF more wiring than XP, DN 0.8 fF more than DP), and its first stage
gains less, because XP/XN carry 15 to 16 fF and DP/DN 17 to 18 fF of wiring where the schematic
estimated 9 fF and none. With 12 mV of overdrive the decision takes 2.56 ns at tt. Each figure
is from `signoff sim signoff/chodroop_slice.toml slice_decision --corner tt` on 2026-12-21, the
12 mV one with the overdrive parameter edited in a copy of that run's deck.

Both changes to the schematic were taken back. With P1's drivers widened and the P2 output
estimates left out of the converter, the sign-off run of 2026-12-21 gave an interpolation error
of 1.17 mV at ff_hot against 1 mV, a row met before at 0.76 mV; the run did not tell the two
changes apart. With the minimum drivers again, the extracted slice in its present placement
decides wrong after the step down at tt (`signoff sim`, 2026-12-21), as in attempt 1.

Attempt 3
---------

The slice was drawn again in tiers of short rows, each under its own channel (see "Attempts at
the extracted slice in the converter", attempt 3). With eight one-row tiers and P1's drivers at
minimum size, the bench decided wrong after both steps at tt. With seven two-row tiers and P1's
drivers widened as in attempt 2, the step up decided right and the step down wrong at tt
(`signoff sim signoff/chodroop_slice.toml slice_decision --corner tt`, 2026-12-21): XP and XN
carried 29 fF each, 7.7 fF of it between them, so P1 gained less than in attempt 2. Neither
drawing is kept.

Attempt 4
---------

The present drawing was changed in two ways that the review of the drawn slice asked for: the
trim array's equalizer switches got their gates contacted on both sides of the device, and each
matched pair an AVSS shield track between its two tracks. EN then coupled 1.61 and 2.11 fF to
DPT and DNT (2.57 and 0.23 fF before), and TIE 2.25 and 1.16 fF (0.06 and 2.69 fF before),
while XP and XN came to 14.76 and 17.51 fF, further apart than before, because the shield moved
XN's track away from the row. With P1's drivers at minimum size the step down still decided
wrong at tt, with 6 mV of overdrive and with 12, 20 and 30 mV (the last three with the overdrive
edited in copies of the run's deck), so the wrong decision is not an offset of a few millivolts
but P1's drawn local clocks, as in attempt 1 (`signoff sim signoff/chodroop_slice.toml
slice_decision --corner tt` and ngspice on the copies, 2026-12-21). The change is not kept.

The row stays on the pending list with four recorded attempts. It needs the compact drawing that
the converter needs as well, with P1's local drivers sized for it.
