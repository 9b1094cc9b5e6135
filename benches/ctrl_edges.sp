camshare controller edges: a kit output buffer into one switch driver's input
* The co-simulated controller's output bridges take their edges from this deck. The buffer
* drives the largest driver (IN_X) through an estimated 10 fF of wire, and its own input is
* driven from an ideal 100 ps ramp, as from the flop before it. The input capacitances, charge
* over swing on a rising edge, are the loads that the README gives for the controller's outputs.
.param wire=10f

vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xbuf x a vdd 0 sg13g2_buf_1
cwire x 0 {wire}
vsense x pin 0
xdrv pin out vdd 0 switch_driver wn=3u
cload out 0 60f

* the other controller loads: one tap gate's enable and the up input of an 8-unit bottom driver
xbuf_en xe a vdd 0 sg13g2_buf_1
vsense_en xe en 0
xtap 0 en 0 top_p line_p top_n line_n vdd 0 tap_gate
vline line_p 0 {vcm}
vlinen line_n 0 {vcm}
ctop_p top_p 0 25f
ctop_n top_n 0 25f
xbuf_dac xd a vdd 0 sg13g2_buf_1
vsense_dac xd up 0
xbottom up 0 bot_p bot_n vrefp vrefn vcm vdd 0 bottom_driver units=8
vrefp_src vrefp 0 {vrefp}
vrefn_src vrefn 0 {vrefn}
vcm_src vcm 0 {vcm}
cbot_p bot_p 0 200f
cbot_n bot_n 0 200f

.control
tran 1p 12n
let supply = mean(v(vdd))
let lo = 0.1*supply
let hi = 0.9*supply
let mid = 0.5*supply
meas tran rise_start when v(x)=lo rise=1
meas tran rise_end when v(x)=hi rise=1
meas tran fall_start when v(x)=hi fall=1
meas tran fall_end when v(x)=lo fall=1
meas tran in_rise when v(a)=mid rise=1
meas tran out_rise when v(x)=mid rise=1
meas tran in_fall when v(a)=mid fall=1
meas tran out_fall when v(x)=mid fall=1
meas tran pin_charge integ i(vsense) from=0.9n to=5.5n
meas tran en_charge integ i(vsense_en) from=0.9n to=5.5n
meas tran dac_charge integ i(vsense_dac) from=0.9n to=5.5n
let rise_ps = (rise_end - rise_start)*1e12
let fall_ps = (fall_end - fall_start)*1e12
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let pin_ff = pin_charge/supply*1e15
let en_ff = en_charge/supply*1e15
let dac_ff = dac_charge/supply*1e15
echo "edge_rise_ps = $&rise_ps"
echo "edge_fall_ps = $&fall_ps"
echo "buffer_delay_rise_ps = $&delay_rise_ps"
echo "buffer_delay_fall_ps = $&delay_fall_ps"
echo "driver_input_ff = $&pin_ff"
echo "tap_enable_input_ff = $&en_ff"
echo "dac_input_ff = $&dac_ff"
.endc
.end
