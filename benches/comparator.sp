camshare comparator testbench

.include $ROOT/design/strongarm.sp
.include $ROOT/design/camshare_analog.sp
.include $ROOT/benches/conversion_cm.sp

.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
.param ramp=80m step=0 offset=0 stb_off=2u
.param period=12.5n
.csparam vhalf={vdd/2}
.csparam period={period}

* supplies
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* buffered clock and strobe
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vstb stb_src 0 pwl(0 0 7n 0 7.1n {vdd} {stb_off} {vdd} {stb_off+100p} 0)
xstb stb stb_src vdd 0 sg13g2_buf_1

* inputs: offset ramp plus alternating 1 mV steps, each behind 2 kOhm into 300 fF
* The steps change 0.5 ns after each falling clock edge and settle in about ten time constants.
* They sit at common, the node's common mode while converting at this corner, which
* benches/conversion_cm.sp reads from the macro's capacitances.
vrp ramp_p 0 pwl(0 {common+offset/2-ramp/4} 1.6u {common+offset/2+ramp/4})
vsp src_p ramp_p pulse({-step/2} {step/2} 6.75n 100p 100p {period-100p} {2*period})
vrn ramp_n 0 pwl(0 {common-offset/2+ramp/4} 1.6u {common-offset/2-ramp/4})
vsn src_n ramp_n pulse({step/2} {-step/2} 6.75n 100p 100p {period-100p} {2*period})
rsp src_p inp 2k
rsn src_n inn 2k
xcinp inp 0 cap_cmim w=14u l=14u mm_ok=1
xcinn inn 0 cap_cmim w=14u l=14u mm_ok=1

* device under test and its load
xdut inp inn clk stb q qb vdd_cmp 0 strongarm
xqbuf q_out q vdd 0 sg13g2_buf_1
xqload q_load q_out vdd 0 sg13g2_inv_1

* kickback copy, inputs 5 mV apart behind 100 kOhm
vkp kick_src_p 0 {common+2.5m}
vkn kick_src_n 0 {common-2.5m}
rkp kick_src_p kick_p 100k
rkn kick_src_n kick_n 100k
xckp kick_p 0 cap_cmim w=14u l=14u mm_ok=1
xckn kick_n 0 cap_cmim w=14u l=14u mm_ok=1
xkick kick_p kick_n clk stb kick_q kick_qb vdd 0 strongarm
ekick kick_diff 0 kick_p kick_n 1

.control
save v(clk) v(q_out) i(vcmp) v(kick_p) v(kick_n) v(kick_diff)

* offset from a slow differential ramp of -40 to +40 mV
* Keep the 50 ps step. With 10 ps and 20 ps steps this run stopped on timestep too small.
tran 50p 1.6u
meas tran flip_time when v(q_out)=vhalf rise=1 td=30n
* ramp at the first strobe that sets q, less half a 0.625 mV step
let strobe_time = floor(flip_time/period)*period
let offset_v = -0.04 + 0.08*strobe_time/1.6e-6 - 0.08*period/1.6e-6/2
let offset_mv = offset_v*1e3
echo offset_mv = $&offset_mv

* decision time for 1 mV beyond the offset, energy and kickback
alterparam ramp=0
alterparam step=1m
alterparam stb_off=81.75n
alterparam offset=$&offset_v
reset
tran 5p 100n 0 5p
meas tran delay_fall1 trig v(clk) val=vhalf rise=1 td=24n targ v(q_out) val=vhalf fall=1 td=24n
meas tran delay_rise1 trig v(clk) val=vhalf rise=1 td=36n targ v(q_out) val=vhalf rise=1 td=36n
meas tran delay_fall2 trig v(clk) val=vhalf rise=1 td=49n targ v(q_out) val=vhalf fall=1 td=49n
meas tran delay_rise2 trig v(clk) val=vhalf rise=1 td=61n targ v(q_out) val=vhalf rise=1 td=61n
let t_decide_ns = max(max(delay_fall1, delay_rise1), max(delay_fall2, delay_rise2))*1e9
echo t_decide_ns = $&t_decide_ns

meas tran charge_decision integ i(vcmp) from=37n to=49.5n
meas tran charge_idle integ i(vcmp) from=87n to=99.5n
let energy_fj = -charge_decision*vhalf*2*1e15
let idle_fj = -charge_idle*vhalf*2*1e15
let power_uw = (7*energy_fj + 9*idle_fj)*1e-15/200e-9*1e6
echo energy_fj = $&energy_fj
echo idle_fj = $&idle_fj
echo power_uw = $&power_uw

meas tran kick_p_before find v(kick_p) at=49.8n
meas tran kick_p_max max v(kick_p) from=50n to=56n
meas tran kick_p_min min v(kick_p) from=50n to=56n
meas tran kick_n_before find v(kick_n) at=49.8n
meas tran kick_n_max max v(kick_n) from=50n to=56n
meas tran kick_n_min min v(kick_n) from=50n to=56n
let kick_p = max(abs(kick_p_max-kick_p_before), abs(kick_p_min-kick_p_before))
let kick_n = max(abs(kick_n_max-kick_n_before), abs(kick_n_min-kick_n_before))
let kickback_mv = max(kick_p, kick_n)*1e3
meas tran kick_diff_before find v(kick_diff) at=49.8n
meas tran kick_diff_max max v(kick_diff) from=50n to=56n
meas tran kick_diff_min min v(kick_diff) from=50n to=56n
let kickback_diff_mv = max(abs(kick_diff_max-kick_diff_before), abs(kick_diff_min-kick_diff_before))*1e3
echo kickback_mv = $&kickback_mv
echo kickback_diff_mv = $&kickback_diff_mv
.endc

.end
