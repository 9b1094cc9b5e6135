camshare mismatch seed check: two array units and two comparator input devices

* Two cap_cmim units as drawn in the array, and two NMOS as in the StrongARM input pair, each
* alone, so that a sample's draw shows as their differences. Every figure is continuous,
* unlike the comparator bench's offset, which steps by 0.625 mV.

* capacitors, measured by their current at 1 MHz
vc1 cap_1 0 dc 0 ac 1
vc2 cap_2 0 dc 0 ac 1
xc1 cap_1 0 cap_cmim w=4u l=4u mm_ok=1
xc2 cap_2 0 cap_cmim w=4u l=4u mm_ok=1

* diode-connected NMOS at 20 uA each
i1 0 gate_1 20u
i2 0 gate_2 20u
xm1 gate_1 gate_1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xm2 gate_2 gate_2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
op
let vgs_1_mv = v(gate_1)*1e3
let vgs_2_mv = v(gate_2)*1e3
let vgs_diff_mv = vgs_1_mv - vgs_2_mv
echo vgs_1_mv = $&vgs_1_mv
echo vgs_2_mv = $&vgs_2_mv
echo vgs_diff_mv = $&vgs_diff_mv

ac lin 1 1meg 1meg
let cap_1_ff = abs(imag(i(vc1)))/(2*pi*1e6)*1e15
let cap_2_ff = abs(imag(i(vc2)))/(2*pi*1e6)*1e15
let cap_diff_pct = 200*(cap_1_ff - cap_2_ff)/(cap_1_ff + cap_2_ff)
echo cap_1_ff = $&cap_1_ff
echo cap_2_ff = $&cap_2_ff
echo cap_diff_pct = $&cap_diff_pct
.endc

.end
