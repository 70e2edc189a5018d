Switched trim tail kicked the reference ladder
==============================================

The trim tail (XMTRIMT, 22 units of the 1 uA mirror) runs in every phase, so we tried to save
its hold current by switching it with P1's own tail. An nfet_01v8 of 2 um by 0.15 um (XMTRIMSW)
was placed between ST and the tail's drain and driven by EN, the same way as XMTAILSW, so the
array drew current only in gap A and PH1. The cell is at commit e7e3d84, and every figure below
is from the schematic, run with ``signoff sim`` on that commit. The figures with the always-on
tail come from the same benches on commit 3c63ec1 or, where marked, from the last sign-off run.

With the tail off, the units keep conducting in weak inversion from DPT and DNT, which the
cascodes hold about a threshold below AVDD, so ST climbs through the whole hold. In the
converter at tt it rose from 0.44 to 0.58 V in slice 5 and fell back within 0.1 ns when EN rose
in gap A. With the always-on tail ST moved by 17 mV. That step reaches TREF_HI and TREF_LO
through the gates of the 128 units and their gate-line switches, and all eight arrays step
together, so the even taps are pulled down at the start of gap A. The ladder's slowest mode
moves the whole interior, so it recovers more slowly than a single tap would:

+--------------------------------------------+----------------+-----------------+
| Converter at tt, code 32, VIN at 1.0 V     | always-on tail | switched tail   |
+============================================+================+=================+
| ST in slice 5, lowest to highest           | 0.462-0.479 V  | 0.438-0.582 V   |
+--------------------------------------------+----------------+-----------------+
| TAP9 against 1.025 V, start of gap A       | -5.4 mV        | -23.4 mV        |
+--------------------------------------------+----------------+-----------------+
| TAP9 against 1.025 V, as PH1 rises         | -4.7 mV        | -20.9 mV        |
+--------------------------------------------+----------------+-----------------+
| direct thresholds against ideal taps,      | +2.0 to -3.1   | +0.2 to -9.2    |
| tap 1 to tap 15                            | mV             | mV              |
+--------------------------------------------+----------------+-----------------+

The thresholds come from the code-32 search of the ``trim`` deck run on its own, and the tap and
ST waveforms from a transient of twelve conversions in the same deck, both on the two commits. The thresholds fell by 1.4 to 6.5 mV, most in the middle of
the ladder. Calibration cannot see this shift, because in CAL both inputs of P1 sit on the same
disturbed tap. The ``sine`` bench then missed its sine memory row:

+-------------------------------+--------------------+---------------+
| ``sine`` at tt                | always-on tail     | switched tail |
+===============================+====================+===============+
| power                         | 2.12 mW (sign-off) | 2.06 mW       |
+-------------------------------+--------------------+---------------+
| sine_memory (limit 5 mV)      | 2.10 mV (sign-off) | 9.03 mV       |
+-------------------------------+--------------------+---------------+
| SNDR, four-parameter fit      | 26.0 dB (sign-off) | 25.0 dB       |
+-------------------------------+--------------------+---------------+
| conversions more than 1 LSB   | 0 (sign-off)       | 0             |
| off                           |                    |               |
+-------------------------------+--------------------+---------------+

The ST step also made the trim strength follow the tap. We think this is because the tail starts
gap A with its drain at AVSS and has to pull ST, DPT and DNT back down, and at the low taps, where
ST sits lowest, it has the least headroom to do so. At ss_cold the step from code 31 to 32 in slice 3 fell to
1.22 mV, under the 1.5 mV row, and the ranges grew by 2 to 2.5 mV a slice from tap 1 to tap 15 at
every corner:

+---------------------+--------------+-------------------------+-------------------------+
| ``trim``            | tt           | ss_cold                 | ff_hot                  |
+=====================+==============+=========================+=========================+
| steps, switched     | 1.53-2.09 mV | 1.22-2.03 mV            | 1.78-2.47 mV            |
+---------------------+--------------+-------------------------+-------------------------+
| steps, always on    | 1.53-2.03 mV | 1.53-2.03 mV (sign-off) | 1.53-2.03 mV (sign-off) |
+---------------------+--------------+-------------------------+-------------------------+
| range, switched     | 58.8 mV      | 52.7 mV                 | 63.7 mV                 |
+---------------------+--------------+-------------------------+-------------------------+
| range, always on    | 63.1 mV      | 58.0 mV (sign-off)      | 66.7 mV (sign-off)      |
+---------------------+--------------+-------------------------+-------------------------+
| settling, switched  | 1.03 mV      | 1.16 mV                 | 0.59 mV                 |
+---------------------+--------------+-------------------------+-------------------------+
| settling, always on | 1.03 mV      | 0.34 mV (sign-off)      | 0.34 mV (sign-off)      |
+---------------------+--------------+-------------------------+-------------------------+

The power came down by only 0.06 mW, not the 0.16 mW we expected. In the P1 block deck at tt
(tap 0.975, code 32) the always-on tail carried 21 uA in PH1 but only 17 uA in the hold, because
VBIAS sags by 12 mV while P1's own tail is off.
The switched tail is still on for half the period, and the charge that brings ST, DPT and DNT back
down in every gap A is drawn from AVDD through the cascodes during the hold. In the ``pre1_block``
bench at tt one P1 took 56.2 uW against 65.7 uW. Its trim tail also pulled its own drain to
AVSS in the hold, which took VBIAS down by 27 mV instead of 12 mV, and the output common mode
followed the tap twice as steeply. Neighbours' common modes differed by 19.1, 20.5 and 15.7 mV
at tt, ss_cold and ff_hot, against 10 mV allowed (9.1 mV with the always-on tail at tt). The P1
block bench at ss_cold also gave a trim step of 1.43 mV, a first conversion after a full code
change 0.83 mV off, and a neighbour gain difference of 2.9% against 3%.

Putting the cascode gates on EN as well, so that DPT and DNT are cut off from DP and DN in the
hold, did not help. The units then move the charge of DPT and DNT onto ST, which rose just as
far (0.42 to 0.53 V in the P1 block deck), and a P1 drew 142 fC a conversion from AVDD, against 136 fC with the switch alone and
156 fC with the always-on tail (same deck). That version was not taken further.

The trim tail is always on again (XMTRIMSW removed). Switching it needs a way to keep ST at its
operating level through the hold, or less charge between the array and the even taps. We expect
a ladder of lower tap resistance to help as well, because the threshold error grows with that
charge times the resistance, while extra decoupling on the taps alone should help little, because
it lowers the step but slows the recovery by the same factor.
