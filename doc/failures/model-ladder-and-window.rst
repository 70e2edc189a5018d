Model thresholds without the ladder's span, and a window too wide
=================================================================

The first model took its taps straight from VREFP and VREFN. The benches drive the ladder ends
through 10 ohm each, and the ladder draws 245 to 320 uA over the corners, so the span across the
ladder is 5 to 6 mV short and the thresholds tilt from about +2.5 mV at the bottom to -2.5 mV at
the top. The agreement bench then gave 0.22 LSB at ff_hot against 0.2. The model now narrows the
span by the ladder current (from the ladder's block run) times the source resistance, which gave
0.15 LSB at ff_hot and 0.12 LSB at tt. What remains is a bow of up to 2.5 mV in the middle of the
ladder, which the model does not carry.

The first window was a boxcar ending at the sampling edge and twice as long as the aperture delay,
1.9 ns. Its gain at 121 MHz is 0.91 where the transistors show 0.96, and on the sine bench's 64
conversions the model's SNDR was 1.0 dB under the transistors'. The window now spans PH1's width
(1.6 ns, from the P1 block run's own edges), centred at the aperture delay, and the two agree
within 0.1 dB.
