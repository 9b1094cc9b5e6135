camshare clock buffer testbench

.include $ROOT/design/clock_buffer.sp
.include $ROOT/design/strongarm.sp

.options method=gear reltol=1e-4
.param period=12.5n
.csparam vhalf={vdd/2}
.csparam period={period}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* supplies, the buffer on its own
vbuf vdd_buf 0 {vdd}
vsup vdd 0 {vdd}

* CLK pin, 50 Ohm source with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk_in 50

xdut clk_in clk_out vdd_buf 0 clock_buffer

* clock wire, 60 fF and about 175 Ohm in three sections
xr1 clk_out wire1 0 rsil w=0.5u l=3u
xr2 wire1 wire2 0 rsil w=0.5u l=3u
xr3 wire2 clk_far 0 rsil w=0.5u l=3u
xcw1 wire1 0 cap_cmim w=3.6u l=3.6u
xcw2 wire2 0 cap_cmim w=3.6u l=3.6u
xcw3 clk_far 0 cap_cmim w=3.6u l=3.6u

* 32 tap gate clock inputs, 1.5 fF each, lumped along the wire
xct1 wire1 0 cap_cmim w=3.25u l=3.25u
xct2 wire2 0 cap_cmim w=3.25u l=3.25u
xct3 clk_far 0 cap_cmim w=3.25u l=3.25u

* comparator strobe gate and controller clock pin at the far end
vcm_src vcm_node 0 {vcm}
xcmp vcm_node vcm_node clk_far 0 cmp_q cmp_qb vdd 0 strongarm
xctrl ctrl_q ctrl_qb clk_far ctrl_qb vdd vdd 0 sg13g2_dfrbp_1

.control
save v(clk_in) v(clk_out) v(clk_far) i(vbuf)
tran 2p 60n 0 2p

meas tran delay_rise trig v(clk_in) val=vhalf rise=3 targ v(clk_far) val=vhalf rise=3
meas tran delay_fall trig v(clk_in) val=vhalf fall=3 targ v(clk_far) val=vhalf fall=3
let clk_delay_ps = max(delay_rise, delay_fall)*1e12
echo clk_delay_ps = $&clk_delay_ps

meas tran edge_rise trig v(clk_far) val=vlow rise=3 targ v(clk_far) val=vhigh rise=3
meas tran edge_fall trig v(clk_far) val=vhigh fall=3 targ v(clk_far) val=vlow fall=3
let clk_edge_ps = max(edge_rise, edge_fall)*1e12
echo clk_edge_ps = $&clk_edge_ps

meas tran charge integ i(vbuf) from=22.5n to=47.5n
let clk_power_uw = -charge*vhalf*2/(2*period)*1e6
echo clk_power_uw = $&clk_power_uw
.endc

.end
