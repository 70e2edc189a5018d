hold: held second-preamplifier output through P1 reset and a full-scale next sample
* Slice 8 interpolating branch is used because its latch is held in reset, so no latch kickback
* mixes into the held difference. Its A half sees P1[8] 10 mV above the top tap; the next sample
* swings to the bottom of the range.
.include include/top_bench.spice

vvin vin_drv 0 dc 1.0

.control
save v(xdut.xcore.xslice8.ypi) v(xdut.xcore.xslice8.yni) v(xdut.xcore.ph1) v(xdut.xcore.ph2)
+ v(xdut.xcore.rst1_b)
let tnext = 2.25 * tper
let tend = 6 * tper
stop when time = $&tnext
tran 100p $&tend
alter vvin dc = 1.185
let tnext = 3.25 * tper
delete all
stop when time = $&tnext
resume
alter vvin dc = 0.8
delete all
resume

let half = av / 2
let after_sample = 3 * tper
meas tran held_from when v(xdut.xcore.ph2)=$&half fall=1 td=$&after_sample
meas tran reset_end when v(xdut.xcore.rst1_b)=$&half rise=1 td=$&held_from
meas tran window_end when v(xdut.xcore.ph1)=$&half fall=1 td=$&reset_end
let difference = v(xdut.xcore.xslice8.ypi) - v(xdut.xcore.xslice8.yni)
meas tran start_value find difference at=$&held_from
meas tran reset_value find difference at=$&reset_end
meas tran end_value find difference at=$&window_end
if abs(start_value) < 0.01
  echo "hold: only $&start_value V held, too little to judge"
  quit 1
end
let after_reset = reset_value / start_value
let after_window = end_value / start_value
* judged at the end of gap A, where the latch decides; the end of PH1 is printed for the record
let ratio = after_reset
echo "held_v = $&start_value"
echo "after_reset = $&after_reset"
echo "after_window = $&after_window"
echo "ratio_min = $&ratio"
.endc
.end
