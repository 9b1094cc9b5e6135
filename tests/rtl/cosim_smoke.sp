camshare controller co-simulation smoke test

* The caller places controller.sp beside this deck, with $ROOT replaced by the project path.
.include controller.sp

.param vdd=1.2
vsupply vdd 0 {vdd}

* Clock and reset through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclock clock_source clk 50
cclock clk 0 20f
* reset pulse: the co-simulated flops reset on the falling edge of rst_n
* The pulse is released in the first CLK-high half, so the start-up clear lasts from 2.1 ns to
* the second falling edge after release, F0 at 25 ns.
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 9n 0 9.1n {vdd})
rreset reset_source rst_n 50

* Comparator pattern for code 85 in frame 1 (high at F5, F7, F9 and F11)
vcomp comp_source 0 pulse(0 {vdd} 281.25n 100p 100p 12.4n 25n)
rcomp comp_source comp 50

* Normal conversion
rforce force 0 50
rfcode6 fcode6 0 50
rfcode5 fcode5 0 50
rfcode4 fcode4 0 50
rfcode3 fcode3 0 50
rfcode2 fcode2 0 50
rfcode1 fcode1 0 50
rfcode0 fcode0 0 50

xcontroller clk rst_n comp force fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb
+ en_a0 en_a1 en_a2 en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15
+ a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dbank vdd 0 controller tco=0.4n

.control
save clk pre_a rst_a hist_b sel_a dvalid dbank dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.1n 400n 0 0.1n

* A failed measure keeps the value set here, so it fails its check
let sel_delay = -1
let pre_delay = -1
let pre_width = -1
let clear_reset = -1
let clear_history = -1
let after_reset = -1
let after_history = -1
let valid_rise = -1
let valid_fall = -1
let bank_level = -1
let bit6 = -1
let bit5 = -1
let bit4 = -1
let bit3 = -1
let bit2 = -1
let bit1 = -1
let bit0 = -1

* F4 of frame 1 is at 275 ns
meas tran sel_delay trig v(clk) val=0.6 fall=1 td=270n targ v(sel_a) val=0.6 rise=1
* bank A precharges its line from F1 to R1 of frame 1 (237.5 to 243.75 ns)
meas tran pre_delay trig v(clk) val=0.6 fall=1 td=235n targ v(pre_a) val=0.6 rise=1
meas tran pre_width trig v(pre_a) val=0.6 rise=1 targ v(pre_a) val=0.6 fall=1
meas tran clear_reset find v(rst_a) at=15n
meas tran clear_history find v(hist_b) at=15n
meas tran after_reset find v(rst_a) at=28n
meas tran after_history find v(hist_b) at=28n
meas tran valid_rise when v(dvalid)=0.6 rise=1
meas tran valid_fall when v(dvalid)=0.6 fall=1
meas tran bank_level find v(dbank) at=370n
meas tran bit6 find v(dout6) at=370n
meas tran bit5 find v(dout5) at=370n
meas tran bit4 find v(dout4) at=370n
meas tran bit3 find v(dout3) at=370n
meas tran bit2 find v(dout2) at=370n
meas tran bit1 find v(dout1) at=370n
meas tran bit0 find v(dout0) at=370n

let failures = 0
let supply = 1.2
let half = supply / 2
let code = 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
* ngspice reads > in a let line as a redirection, so the comparisons are spelled gt and ge
let known = (bit6 ge 0) * (bit5 ge 0) * (bit4 ge 0) * (bit3 ge 0) * (bit2 ge 0) * (bit1 ge 0) * (bit0 ge 0)

* Output delay is tco plus the 10 ps input bridge and half the 100 ps output edge
if sel_delay < 0.4n or sel_delay > 0.55n
  let failures = failures + 1
end
if pre_delay < 0.4n or pre_delay > 0.55n
  let failures = failures + 1
end
if pre_width < 6.1n or pre_width > 6.4n
  let failures = failures + 1
end
if clear_reset < supply * 0.9 or clear_history < supply * 0.9
  let failures = failures + 1
end
if after_reset < 0 or after_reset > supply / 10 or after_history < 0 or after_history > supply / 10
  let failures = failures + 1
end
if valid_rise < 362.5n or valid_rise > 363.2n
  let failures = failures + 1
end
if valid_fall - valid_rise < 12.3n or valid_fall - valid_rise > 12.7n
  let failures = failures + 1
end
if bank_level < 0 or bank_level > supply / 10
  let failures = failures + 1
end
if known = 0 or code <> 85
  let failures = failures + 1
end

echo "sel_delay_ns = $&sel_delay"
echo "pre_delay_ns = $&pre_delay"
echo "code = $&code"
echo "smoke_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
