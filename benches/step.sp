camshare step: IIR coefficient from the held voltages after an input step
* The input steps from 0 to +0.4 V differential at t = 0 against a history preset to zero
* differential at its steady-state common mode, vcm + 0.366 (vrefp - vcm) = 0.746 V. We read the held line voltage just before F4 of frames 1 to 4 (A, B, A, B).
* The banks share the history but each adds its own FIR part (b_A, b_B), so
* y1 = b_A, y2 = a y1 + b_B, y3 = a y2 + b_A, y4 = a y3 + b_B, and both
* (y3 - y1)/y2 and (y4 - y2)/(y3 - y1) equal a whatever b_A and b_B are. The ratio of
* successive changes, used at first, mixed the two banks' gains into a: a bank
* difference of 0.5 % moved it by about 0.03. Where the banks' history shares differ as well
* (a_A when A shares, a_B when B does), y3 - y1 = a_A y2 and y4 - y2 = a_B (y3 - y1), so the
* two ratios are printed apart and the row takes their mean.
* Line B holds the nominal fused trim code (design/trim_codes.txt).

.include design/camshare_analog.sp
.include benches/controller.sp
.include benches/fixture.sp

.param force=0 fcode=64 trim=4
.param history_p=0.746 history_n=0.746 preset_hold=1
.ic v(xana.hist_p)=0.746 v(xana.hist_n)=0.746
vsrcp srcp 0 {vcm + 0.2}
vsrcn srcn 0 {vcm - 0.2}

.control
save v(xana.line_a_p) v(xana.line_a_n) v(xana.line_b_p) v(xana.line_b_n)
tran 0.1n 870n 0 0.5n
meas tran y1p find v(xana.line_a_p) at=268.7n
meas tran y1n find v(xana.line_a_n) at=268.7n
meas tran y2p find v(xana.line_b_p) at=468.7n
meas tran y2n find v(xana.line_b_n) at=468.7n
meas tran y3p find v(xana.line_a_p) at=668.7n
meas tran y3n find v(xana.line_a_n) at=668.7n
meas tran y4p find v(xana.line_b_p) at=868.7n
meas tran y4n find v(xana.line_b_n) at=868.7n
let y1 = y1p - y1n
let y2 = y2p - y2n
let y3 = y3p - y3n
let y4 = y4p - y4n
let iir_coeff = ((y3 - y1)/y2 + (y4 - y2)/(y3 - y1))/2
* steady-state held value over the step, the mean of the two banks: (b_A + b_B)/(2 (1 - a))
let held_gain = (y1 + y2 - iir_coeff*y1)/(2*(1 - iir_coeff))/0.4
let iir_a = (y3 - y1)/y2
let iir_b = (y4 - y2)/(y3 - y1)
echo "iir_coeff = $&iir_coeff"
echo "iir_a = $&iir_a"
echo "iir_b = $&iir_b"
echo "held_gain = $&held_gain"
.endc
.end
