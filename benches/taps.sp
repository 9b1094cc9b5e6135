camshare taps: the weight of each of bank A's 16 taps on one DC level, through the real sampling paths, and the share
.include $ROOT/design/tgate.sp
.include $ROOT/design/camshare_analog.sp
.include $ROOT/design/tap_gate.sp
.include $ROOT/design/clock_buffer.sp
.include $ROOT/design/bottom_driver.sp
.include $ROOT/design/cdac_array.sp

.options method=gear reltol=1e-4 rshunt=1e11
* p side at 0.5 V, n side at 0.7 V: the p side samples near the switches' weakest point
.param level=-0.2
* controller output delay, the bound of the corner as in benches/fixture.sp: at the slow
* corner IN_A closes 1.5 ns after R0, so unit 0 samples for the shortest time
.param tc={vdd < 1.14 ? 1.5n : (vdd > 1.26 ? 0.1n : 0.8n)}
* the history at zero differential, at the share's common mode (numbers only in .ic)
.ic v(hist_p)=0.746 v(hist_n)=0.746

* supplies, references and common mode, 20 ohm each
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 20
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 20
vcm_src vcm_s 0 {vcm}
rcm vcm_s cm 20

* DC level through 500 ohm a side
vinp_src inp_s 0 {vcm+level/2}
vinn_src inn_s 0 {vcm-level/2}
rinp inp_s vinp 500
rinn inn_s vinn 500

* clock through 50 ohm and the macro's buffer, falling edges F_k at 31.3 ns + k 12.5 ns
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk clk_s clk 50
xclk clk clk_buf vdd 0 clock_buffer
cw_clk clk_buf 0 60f
* clk inputs of bank B's 16 idle tap gates
xclkload clk_buf 0 cap_cmim w=3.5u l=3.5u mm_ok=0

* controls as the controller gives them, tc after their edge, in frame -1 and frame 0
* line reset and all S_A close at the end of the conversion frame, line reset opens at
* F15 (18.8 ns), all S_A at R15 (25.05 ns), and IN_A closes at R0 (37.55 ns)
vrst rst_a 0 pwl(0 {vdd} {18.8n+tc} {vdd} {18.9n+tc} 0)
* In the conversion frame that follows, IN_A opens at R0 (237.55 ns), the line is precharged to
* VREFP from F1 to R1, all S_A and H_A close at F2 (256.3 ns) and H_A opens at R3 (275.05 ns).
* S_k takes back from the shared node the charge that it gave its unit as it opened, so only
* the share shows what the bank brings of the level; the line is read before F4 (281.3 ns).
vshare share_a 0 pwl(0 {vdd} {25.05n+tc} {vdd} {25.15n+tc} 0 {256.3n+tc} 0 {256.4n+tc} {vdd})
vin in_a 0 pwl(0 0 {37.55n+tc} 0 {37.65n+tc} {vdd} {237.55n+tc} {vdd} {237.65n+tc} 0)
vpre pre_a 0 pwl(0 0 {243.8n+tc} 0 {243.9n+tc} {vdd} {250.05n+tc} {vdd} {250.15n+tc} 0)
vhist hist_a 0 pwl(0 0 {256.3n+tc} 0 {256.4n+tc} {vdd} {275.05n+tc} {vdd} {275.15n+tc} 0)
ven0 en_a0 0 pwl(0 0 {31.3n+tc} 0 {31.4n+tc} {vdd} {43.8n+tc} {vdd} {43.9n+tc} 0)
ven1 en_a1 0 pwl(0 0 {43.8n+tc} 0 {43.9n+tc} {vdd} {56.3n+tc} {vdd} {56.4n+tc} 0)
ven2 en_a2 0 pwl(0 0 {56.3n+tc} 0 {56.4n+tc} {vdd} {68.8n+tc} {vdd} {68.9n+tc} 0)
ven3 en_a3 0 pwl(0 0 {68.8n+tc} 0 {68.9n+tc} {vdd} {81.3n+tc} {vdd} {81.4n+tc} 0)
ven4 en_a4 0 pwl(0 0 {81.3n+tc} 0 {81.4n+tc} {vdd} {93.8n+tc} {vdd} {93.9n+tc} 0)
ven5 en_a5 0 pwl(0 0 {93.8n+tc} 0 {93.9n+tc} {vdd} {106.3n+tc} {vdd} {106.4n+tc} 0)
ven6 en_a6 0 pwl(0 0 {106.3n+tc} 0 {106.4n+tc} {vdd} {118.8n+tc} {vdd} {118.9n+tc} 0)
ven7 en_a7 0 pwl(0 0 {118.8n+tc} 0 {118.9n+tc} {vdd} {131.3n+tc} {vdd} {131.4n+tc} 0)
ven8 en_a8 0 pwl(0 0 {131.3n+tc} 0 {131.4n+tc} {vdd} {143.8n+tc} {vdd} {143.9n+tc} 0)
ven9 en_a9 0 pwl(0 0 {143.8n+tc} 0 {143.9n+tc} {vdd} {156.3n+tc} {vdd} {156.4n+tc} 0)
ven10 en_a10 0 pwl(0 0 {156.3n+tc} 0 {156.4n+tc} {vdd} {168.8n+tc} {vdd} {168.9n+tc} 0)
ven11 en_a11 0 pwl(0 0 {168.8n+tc} 0 {168.9n+tc} {vdd} {181.3n+tc} {vdd} {181.4n+tc} 0)
ven12 en_a12 0 pwl(0 0 {181.3n+tc} 0 {181.4n+tc} {vdd} {193.8n+tc} {vdd} {193.9n+tc} 0)
ven13 en_a13 0 pwl(0 0 {193.8n+tc} 0 {193.9n+tc} {vdd} {206.3n+tc} {vdd} {206.4n+tc} 0)
ven14 en_a14 0 pwl(0 0 {206.3n+tc} 0 {206.4n+tc} {vdd} {218.8n+tc} {vdd} {218.9n+tc} 0)
ven15 en_a15 0 pwl(0 0 {218.8n+tc} 0 {218.9n+tc} {vdd} {231.3n+tc} {vdd} {231.4n+tc} 0)

* line switches of bank A
xin_p vinp line_p in_a vdd 0 in_switch
xin_n vinn line_n in_a vdd 0 in_switch
xrst_p line_p cm rst_a vdd 0 reset_switch
xrst_n line_n cm rst_a vdd 0 reset_switch
xpre_p line_p vrefp pre_a vdd 0 precharge_switch
xpre_n line_n vrefp pre_a vdd 0 precharge_switch
xhist_p line_p hist_p hist_a vdd 0 hist_switch
xhist_n line_n hist_n hist_a vdd 0 hist_switch
xsel_p line_p cmp_p 0 vdd 0 sel_switch
xsel_n line_n cmp_n 0 vdd 0 sel_switch
xtra0_p line_p tra0_p 0 vdd 0 trim_switch bit=0
xtra1_p line_p tra1_p 0 vdd 0 trim_switch bit=1
xtra2_p line_p tra2_p vdd vdd 0 trim_switch bit=2
xtra3_p line_p tra3_p 0 vdd 0 trim_switch bit=3
xtra0_n line_n tra0_n 0 vdd 0 trim_switch bit=0
xtra1_n line_n tra1_n 0 vdd 0 trim_switch bit=1
xtra2_n line_n tra2_n vdd vdd 0 trim_switch bit=2
xtra3_n line_n tra3_n 0 vdd 0 trim_switch bit=3
cw_line_p line_p 0 15f
cw_line_n line_n 0 15f

* taps of bank A
xta0 clk_buf en_a0 share_a ta0_p line_p ta0_n line_n vdd 0 tap_gate
xta1 clk_buf en_a1 share_a ta1_p line_p ta1_n line_n vdd 0 tap_gate
xta2 clk_buf en_a2 share_a ta2_p line_p ta2_n line_n vdd 0 tap_gate
xta3 clk_buf en_a3 share_a ta3_p line_p ta3_n line_n vdd 0 tap_gate
xta4 clk_buf en_a4 share_a ta4_p line_p ta4_n line_n vdd 0 tap_gate
xta5 clk_buf en_a5 share_a ta5_p line_p ta5_n line_n vdd 0 tap_gate
xta6 clk_buf en_a6 share_a ta6_p line_p ta6_n line_n vdd 0 tap_gate
xta7 clk_buf en_a7 share_a ta7_p line_p ta7_n line_n vdd 0 tap_gate
xta8 clk_buf en_a8 share_a ta8_p line_p ta8_n line_n vdd 0 tap_gate
xta9 clk_buf en_a9 share_a ta9_p line_p ta9_n line_n vdd 0 tap_gate
xta10 clk_buf en_a10 share_a ta10_p line_p ta10_n line_n vdd 0 tap_gate
xta11 clk_buf en_a11 share_a ta11_p line_p ta11_n line_n vdd 0 tap_gate
xta12 clk_buf en_a12 share_a ta12_p line_p ta12_n line_n vdd 0 tap_gate
xta13 clk_buf en_a13 share_a ta13_p line_p ta13_n line_n vdd 0 tap_gate
xta14 clk_buf en_a14 share_a ta14_p line_p ta14_n line_n vdd 0 tap_gate
xta15 clk_buf en_a15 share_a ta15_p line_p ta15_n line_n vdd 0 tap_gate


* bank A's bottom drivers at vcm, and the fixed units
xda8 0 0 ba8_p ba8_n vrefp vrefn cm vdd 0 bottom_driver units=8
xda4 0 0 ba4_p ba4_n vrefp vrefn cm vdd 0 bottom_driver units=4
xda2 0 0 ba2_p ba2_n vrefp vrefn cm vdd 0 bottom_driver units=2
xdfa bfa_p bfa_n cm vdd 0 fixed_bottom

* the array, bank B and the LSB section held at vcm
* port order of cdac_array: each side's units A and B, hist cmp lsb, groups ba8 ba4 ba2 bb8
* bb4 bb2, fixed bfa bfb, LSB groups bl4 bl2 bl1, trim nodes tra0..3 trb0..3, lines la lb
xcdac ta0_p ta1_p ta2_p ta3_p ta4_p ta5_p ta6_p ta7_p ta8_p ta9_p ta10_p ta11_p ta12_p ta13_p ta14_p ta15_p cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm hist_p cmp_p cm ba8_p ba4_p ba2_p cm cm cm bfa_p cm cm cm cm tra0_p tra1_p tra2_p tra3_p cm cm cm cm line_p cm
+ ta0_n ta1_n ta2_n ta3_n ta4_n ta5_n ta6_n ta7_n ta8_n ta9_n ta10_n ta11_n ta12_n ta13_n ta14_n ta15_n cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm hist_n cmp_n cm ba8_n ba4_n ba2_n cm cm cm bfa_n cm cm cm cm tra0_n tra1_n tra2_n tra3_n cm cm cm cm line_n cm cm 0 cdac_array

.control
save line_p line_n ta0_p ta0_n ta1_p ta1_n ta2_p ta2_n ta3_p ta3_n ta4_p ta4_n ta5_p ta5_n ta6_p ta6_n ta7_p ta7_n ta8_p ta8_n ta9_p ta9_n ta10_p ta10_n ta11_p ta11_n ta12_p ta12_n ta13_p ta13_n ta14_p ta14_n ta15_p ta15_n ba8_p ba8_n ba4_p ba4_n ba2_p ba2_n bfa_p bfa_n inp_s inn_s
tran 0.1n 282n 0 0.5n

* each unit's held differential voltage, top less bottom, after F16 of frame 0 (231.3 ns)
meas tran in_p find v(inp_s) at=234n
meas tran in_n find v(inn_s) at=234n
let level_in = in_p - in_n
let weights = vector(16)
meas tran top0_p find v(ta0_p) at=234n
meas tran top0_n find v(ta0_n) at=234n
meas tran bot0_p find v(ba8_p) at=234n
meas tran bot0_n find v(ba8_n) at=234n
let weights[0] = ((top0_p - bot0_p) - (top0_n - bot0_n))/level_in
meas tran top1_p find v(ta1_p) at=234n
meas tran top1_n find v(ta1_n) at=234n
meas tran bot1_p find v(ba4_p) at=234n
meas tran bot1_n find v(ba4_n) at=234n
let weights[1] = ((top1_p - bot1_p) - (top1_n - bot1_n))/level_in
meas tran top2_p find v(ta2_p) at=234n
meas tran top2_n find v(ta2_n) at=234n
meas tran bot2_p find v(ba8_p) at=234n
meas tran bot2_n find v(ba8_n) at=234n
let weights[2] = ((top2_p - bot2_p) - (top2_n - bot2_n))/level_in
meas tran top3_p find v(ta3_p) at=234n
meas tran top3_n find v(ta3_n) at=234n
meas tran bot3_p find v(ba2_p) at=234n
meas tran bot3_n find v(ba2_n) at=234n
let weights[3] = ((top3_p - bot3_p) - (top3_n - bot3_n))/level_in
meas tran top4_p find v(ta4_p) at=234n
meas tran top4_n find v(ta4_n) at=234n
meas tran bot4_p find v(ba8_p) at=234n
meas tran bot4_n find v(ba8_n) at=234n
let weights[4] = ((top4_p - bot4_p) - (top4_n - bot4_n))/level_in
meas tran top5_p find v(ta5_p) at=234n
meas tran top5_n find v(ta5_n) at=234n
meas tran bot5_p find v(ba4_p) at=234n
meas tran bot5_n find v(ba4_n) at=234n
let weights[5] = ((top5_p - bot5_p) - (top5_n - bot5_n))/level_in
meas tran top6_p find v(ta6_p) at=234n
meas tran top6_n find v(ta6_n) at=234n
meas tran bot6_p find v(ba8_p) at=234n
meas tran bot6_n find v(ba8_n) at=234n
let weights[6] = ((top6_p - bot6_p) - (top6_n - bot6_n))/level_in
meas tran top7_p find v(ta7_p) at=234n
meas tran top7_n find v(ta7_n) at=234n
meas tran bot7_p find v(bfa_p) at=234n
meas tran bot7_n find v(bfa_n) at=234n
let weights[7] = ((top7_p - bot7_p) - (top7_n - bot7_n))/level_in
meas tran top8_p find v(ta8_p) at=234n
meas tran top8_n find v(ta8_n) at=234n
meas tran bot8_p find v(ba8_p) at=234n
meas tran bot8_n find v(ba8_n) at=234n
let weights[8] = ((top8_p - bot8_p) - (top8_n - bot8_n))/level_in
meas tran top9_p find v(ta9_p) at=234n
meas tran top9_n find v(ta9_n) at=234n
meas tran bot9_p find v(ba4_p) at=234n
meas tran bot9_n find v(ba4_n) at=234n
let weights[9] = ((top9_p - bot9_p) - (top9_n - bot9_n))/level_in
meas tran top10_p find v(ta10_p) at=234n
meas tran top10_n find v(ta10_n) at=234n
meas tran bot10_p find v(ba8_p) at=234n
meas tran bot10_n find v(ba8_n) at=234n
let weights[10] = ((top10_p - bot10_p) - (top10_n - bot10_n))/level_in
meas tran top11_p find v(ta11_p) at=234n
meas tran top11_n find v(ta11_n) at=234n
meas tran bot11_p find v(ba2_p) at=234n
meas tran bot11_n find v(ba2_n) at=234n
let weights[11] = ((top11_p - bot11_p) - (top11_n - bot11_n))/level_in
meas tran top12_p find v(ta12_p) at=234n
meas tran top12_n find v(ta12_n) at=234n
meas tran bot12_p find v(ba8_p) at=234n
meas tran bot12_n find v(ba8_n) at=234n
let weights[12] = ((top12_p - bot12_p) - (top12_n - bot12_n))/level_in
meas tran top13_p find v(ta13_p) at=234n
meas tran top13_n find v(ta13_n) at=234n
meas tran bot13_p find v(ba4_p) at=234n
meas tran bot13_n find v(ba4_n) at=234n
let weights[13] = ((top13_p - bot13_p) - (top13_n - bot13_n))/level_in
meas tran top14_p find v(ta14_p) at=234n
meas tran top14_n find v(ta14_n) at=234n
meas tran bot14_p find v(ba8_p) at=234n
meas tran bot14_n find v(ba8_n) at=234n
let weights[14] = ((top14_p - bot14_p) - (top14_n - bot14_n))/level_in
meas tran top15_p find v(ta15_p) at=234n
meas tran top15_n find v(ta15_n) at=234n
meas tran bot15_p find v(bfa_p) at=234n
meas tran bot15_n find v(bfa_n) at=234n
let weights[15] = ((top15_p - bot15_p) - (top15_n - bot15_n))/level_in
let spread = (vecmax(weights) - vecmin(weights))/mean(weights)*100
let weight_min = vecmin(weights)
let weight_max = vecmax(weights)
print weights
echo "tap_spread_pct = $&spread"

* the bank's held level after the share, before F4
meas tran share_line_p find v(line_p) at=281.2n
meas tran share_line_n find v(line_n) at=281.2n
meas tran share_in_p find v(inp_s) at=281.2n
meas tran share_in_n find v(inn_s) at=281.2n
let share_level = share_in_p - share_in_n
let share_held = share_line_p - share_line_n
echo "share_level = $&share_level"
echo "share_held = $&share_held"
echo "tap_weight_min = $&weight_min"
echo "tap_weight_max = $&weight_max"
.endc
.end
