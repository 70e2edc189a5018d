Converter compressed a near-Nyquist sine
========================================

The first whole-converter run of the sine bench gave 28 conversions more than 1 LSB off, with
the low samples reading up to four codes high and the high samples one or two codes low. At
31 cycles in 64 conversions consecutive samples sit near opposite ends of the range, so any
memory of the previous conversion pulls each result towards the middle. The effective gain of
the sine came out at 0.72.

P1's outputs started each evaluation 30 to 45 mV apart, which is what remained of the previous
conversion after a reset pulse of about 0.1 ns fully low. Widening P1's reset devices four times
brought the count down to 10, which pointed at the reset time rather than at the input network.
The phase generator now holds each reset for the whole gap (see "Phase generator resets shorter
than the gaps"), and the same bench gives no conversion more than 1 LSB off and a gain of 0.94,
which is the loss of integrating over a 1.6 ns window at 121 MHz.
