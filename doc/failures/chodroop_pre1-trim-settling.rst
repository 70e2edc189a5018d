Trim code acted two to three conversions late
=============================================

On the whole converter a trim code set 1 ns after a sampling edge did not show in the next
conversion. Going from code 32 to 63 took three conversions and going back took two. The trim
bench, which reads the first conversion after each code change, therefore mixed decisions of
two codes and reported steps from 1.5 to 6 mV and a range of 30 mV, and the code sweep of the
offset bench walked six of the eight comparators to code 63.

The array selects a straight or a crossed reference pair for each bit by a switch in its
source. A newly selected pair's source node is charged only by its share of the trim tail
current, a few microamps, so it takes several nanoseconds to settle.

The fix is an array whose units all conduct all the time, with each bit steering the drains, so
that a code change only redirects current. Plain drain steering onto one shared cascode per side
still left 22 mV after one conversion at tt, because that cascode's source node moves with the
code. A version with a cascode for each of the three upper bits and a fixed bias current in the
shared ones settled to 0.19, 0.43 and 0.15 mV at tt, ss_cold and ff_hot in the P1 block bench,
at 27% more P1 energy and four times its load on PH1, so it was not taken into the converter.

The array in the converter now keeps every unit pair's sources on the trim tail and swaps each
bit's gates between TREF_HI and TREF_LO, so a code change moves only gate lines. How fast that
array settles is in "Trim code change is not settled in the next conversion".
