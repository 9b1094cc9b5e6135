Sampling testbench: in_x and one tap_gate onto a 4x4 um unit, both sides
.include $ROOT/design/tgate.sp
.include $ROOT/design/camshare_analog.sp
.include $ROOT/design/tap_gate.sp
.include $ROOT/design/clock_buffer.sp
.include $ROOT/design/bottom_driver.sp

.options method=gear reltol=1e-4
.param step0=0.4 step1=0.05 step2=0.03 step3=-0.2

* supplies and references, 20 ohm from the bench
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20

* differential input, 500 ohm a side, one level a test of 50 ns
vinp_src inp_s 0 pwl(0 {vcm} 15n {vcm} 15.1n {vcm+step0} 65n {vcm+step0} 65.1n {vcm+step1}
+ 115n {vcm+step1} 115.1n {vcm+step2} 165n {vcm+step2} 165.1n {vcm+step3})
vinn_src inn_s 0 pwl(0 {vcm} 15n {vcm} 15.1n {vcm-step0} 65n {vcm-step0} 65.1n {vcm-step1}
+ 115n {vcm-step1} 115.1n {vcm-step2} 165n {vcm-step2} 165.1n {vcm-step3})
rinp inp_s inp 500
rinn inn_s inn 500

* clock, 50 ohm and 100 ps edges, through the macro's clock buffer
vclk clk_s 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk clk_s clk_in 50
xclkbuf clk_in clk vdd 0 clock_buffer
cw_clk clk 0 60f
* clk inputs of the other 31 tap gates, about 1.2 fF each
xclkload clk 0 cap_cmim w=5.0u l=5.0u mm_ok=0

* controls, 0.5 ns after their clock edge, through kit buffers
.param tc=0.5n
vrst rst_s 0 pwl(0 {vdd} {12.5n+tc} {vdd} {12.6n+tc} 0
+ {50n} 0 {50.1n} {vdd} {62.5n+tc} {vdd} {62.6n+tc} 0
+ {100n} 0 {100.1n} {vdd} {112.5n+tc} {vdd} {112.6n+tc} 0
+ {150n} 0 {150.1n} {vdd} {162.5n+tc} {vdd} {162.6n+tc} 0)
vshare share_s 0 pwl(0 {vdd} {12.5n+tc} {vdd} {12.6n+tc} 0
+ {50n+tc} 0 {50.1n+tc} {vdd} {62.5n+tc} {vdd} {62.6n+tc} 0
+ {100n+tc} 0 {100.1n+tc} {vdd} {112.5n+tc} {vdd} {112.6n+tc} 0
+ {150n+tc} 0 {150.1n+tc} {vdd} {162.5n+tc} {vdd} {162.6n+tc} 0)
vin_en in_en_s 0 pwl(0 0 {18.75n+tc} 0 {18.85n+tc} {vdd} {43.75n+tc} {vdd} {43.85n+tc} 0
+ {68.75n+tc} 0 {68.85n+tc} {vdd} {93.75n+tc} {vdd} {93.85n+tc} 0
+ {118.75n+tc} 0 {118.85n+tc} {vdd} {143.75n+tc} {vdd} {143.85n+tc} 0
+ {168.75n+tc} 0 {168.85n+tc} {vdd} {193.75n+tc} {vdd} {193.85n+tc} 0)
vtap_en tap_en_s 0 pwl(0 0 {25n+tc} 0 {25.1n+tc} {vdd} {37.5n+tc} {vdd} {37.6n+tc} 0
+ {75n+tc} 0 {75.1n+tc} {vdd} {87.5n+tc} {vdd} {87.6n+tc} 0
+ {125n+tc} 0 {125.1n+tc} {vdd} {137.5n+tc} {vdd} {137.6n+tc} 0
+ {175n+tc} 0 {175.1n+tc} {vdd} {187.5n+tc} {vdd} {187.6n+tc} 0)
xbrst rst rst_s vdd 0 sg13g2_buf_1
xbshare share share_s vdd 0 sg13g2_buf_1
xbin in_en in_en_s vdd 0 sg13g2_buf_1
xbtap tap_en tap_en_s vdd 0 sg13g2_buf_1

* line switches of both sides
xin_p inp line_p in_en vdd 0 in_switch
xin_n inn line_n in_en vdd 0 in_switch
xrst_p line_p vcm rst vdd 0 reset_switch
xrst_n line_n vcm rst vdd 0 reset_switch

* the rest of the line: 15 idle taps, their units held at vcm, and about 110 fF of line-side
* DAC capacitors, history, select and trim switch junctions and wire
xline_p line_p 0 cap_cmim w=8.5u l=8.5u mm_ok=0
xline_n line_n 0 cap_cmim w=8.5u l=8.5u mm_ok=0
xidle1 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle2 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle3 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle4 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle5 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle6 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle7 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle8 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle9 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle10 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle11 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle12 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle13 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle14 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate
xidle15 0 0 0 vcm line_p vcm line_n vdd 0 tap_gate

* the tap under test and its units, bottom plates at vcm through a group's VCM switch
xtap clk tap_en share top_p line_p top_n line_n vdd 0 tap_gate
xunit_p top_p bot_p cap_cmim w=4u l=4u mm_ok=1
xunit_n top_n bot_n cap_cmim w=4u l=4u mm_ok=1
ctrack_p top_p 0 5.3f $ estimated wire: track from the unit to S_k, the extracted array's 5.30 fF a unit
ctrack_n top_n 0 5.3f
xbottom 0 0 bot_p bot_n vrefp vrefn vcm vdd 0 bottom_driver units=2
vrefp_src vrefp 0 {vrefp}
vrefn_src vrefn 0 {vrefn}

* taps for the capacitance of S_k, open (share low) and closed (share high)
vac_ot ot vcm dc 0 ac 1
vac_ol ol vcm dc 0 ac 1
vac_ct ct vcm dc 0 ac 1
vac_cl cl vcm dc 0 ac 1
xopen_top 0 0 0 ot vcm vcm vcm vdd 0 tap_gate
xopen_line 0 0 0 vcm ol vcm vcm vdd 0 tap_gate
xclosed_top 0 0 vdd ct vcm vcm vcm vdd 0 tap_gate
xclosed_line 0 0 vdd vcm cl vcm vcm vdd 0 tap_gate

.control
save top_p top_n line_p line_n inp_s inn_s clk i(vac_ot) i(vac_ol) i(vac_ct) i(vac_cl)
op
ac lin 1 1meg 1meg
let cu_open = -imag(i(vac_ot))/(2*pi*1e6)*1e15
let cl_open = -imag(i(vac_ol))/(2*pi*1e6)*1e15
let cu_closed = -imag(i(vac_ct))/(2*pi*1e6)*1e15
let cl_closed = -imag(i(vac_cl))/(2*pi*1e6)*1e15
echo "c_u_switch_ff = $&cu_open"
echo "c_u_closed_ff = $&cu_closed"
echo "c_line_open_ff = $&cl_open"
echo "c_line_closed_ff = $&cl_closed"

tran 10p 200n

* held value 2.5 ns after the falling edge that ends the sample, and just before it
let worst = 0
let worst_settle = 0
let lsb = 12.5m
foreach k 0 1 2 3
  let t_held = 40n + 50n*$k
  let t_edge = 37.4n + 50n*$k
  meas tran held_p find v(top_p) at=$&t_held
  meas tran held_n find v(top_n) at=$&t_held
  meas tran pre_p find v(top_p) at=$&t_edge
  meas tran pre_n find v(top_n) at=$&t_edge
  meas tran in_p find v(inp_s) at=$&t_held
  meas tran in_n find v(inn_s) at=$&t_held
  let err = ((held_p - held_n) - (in_p - in_n))/lsb
  let err_settle = ((pre_p - pre_n) - (in_p - in_n))/lsb
  echo "step $k: held error $&err LSB, before the edge $&err_settle LSB"
  if abs(err) > worst
    let worst = abs(err)
  end
  if abs(err_settle) > worst_settle
    let worst_settle = abs(err_settle)
  end
  unlet held_p held_n pre_p pre_n in_p in_n
end

echo "sample_err_lsb = $&worst"
echo "sample_settle_lsb = $&worst_settle"
.endc
.end
