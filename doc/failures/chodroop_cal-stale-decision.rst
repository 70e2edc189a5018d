Calibration step on a decision of the old code
==============================================

The first calibration logic dropped one decision after each step and acted on the next. That
decision belongs to the first conversion after the code change, which sees the new code only if
the code reaches P1 before PH1 starts, 2.4 ns after the sampling edge. The flow closes that path
with 0.06 ns to spare at the slow corner, and the wiring to the far slice is not in it.

The logic bench slows the TRIM lines to the model by 2.6 ns. With one decision dropped, each of
the eight comparators stepped once more past its toggle (coarse and fine walk) and two of them
ended 3.25 mV from their taps, 18 failed checks in all.

The logic now drops two decisions after every step, as it already did after a start and after a
move to the next comparator, so it acts on the second conversion after a change. A step takes six
conversions instead of four. The worst calibration on the bench, every comparator walking to an
end, takes 472 cycles against 1024, and the bench passes with the slow path. The planted fault
``cal_one_drop`` puts the single drop back, and the logic bench catches it.
