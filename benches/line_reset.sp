camshare line reset: what the lines keep of their sampled level when the pre-share precharge opens
* Both bank lines carry a level through IN_X, IN_X opens at R0, and the precharge to VREFP
* closes at F1 and opens at R1, as in a conversion frame. The whole analog top is simulated, so
* each line has on it what the macro hangs on it: the extracted array's line parts and
* line-side MIMs, its trim capacitors and switches (line A tied to code 4, line B at the code
* below), S_k of 16 taps, IN_X, H_X, SEL_X, the precharge and the reset switch. The controls
* come from kit buffers, tc after their CLK edge (the controller's output window, as in
* benches/fixture.sp), into the macro's own switch drivers.
.include $ROOT/design/camshare_analog.sp

.options method=gear reltol=1e-4 rshunt=1e11
.param trim=7
.param tc={vdd < 1.14 ? 1.5n : (vdd > 1.26 ? 0.1n : 0.8n)}

* supplies, references and common mode, 20 ohm each
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 20
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 20
vcm_src vcm_s 0 {vcm}
rcm vcm_s cm 20

* 80 MHz clock through 50 ohm, rising edges at 0.05 ns + k 12.5 ns
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk clk_s clk 50

* one level every 37.5 ns; the line floats from R1 and is read just before F2, where it would share
* The first count levels are run and read.
.param l0=-0.8 l1=-0.4 l2=-0.2 l3=-0.1 l4=-0.05 l5=0.05 l6=0.1 l7=0.2 l8=0.4 l9=0.8
.csparam count=10
vsrcp srcp 0 pwl(0 {vcm+l0/2} 31n {vcm+l0/2} 31.1n {vcm+l1/2} 68.5n {vcm+l1/2} 68.6n {vcm+l2/2}
+ 106n {vcm+l2/2} 106.1n {vcm+l3/2} 143.5n {vcm+l3/2} 143.6n {vcm+l4/2} 181n {vcm+l4/2}
+ 181.1n {vcm+l5/2} 218.5n {vcm+l5/2} 218.6n {vcm+l6/2} 256n {vcm+l6/2} 256.1n {vcm+l7/2}
+ 293.5n {vcm+l7/2} 293.6n {vcm+l8/2} 331n {vcm+l8/2} 331.1n {vcm+l9/2})
vsrcn srcn 0 pwl(0 {vcm-l0/2} 31n {vcm-l0/2} 31.1n {vcm-l1/2} 68.5n {vcm-l1/2} 68.6n {vcm-l2/2}
+ 106n {vcm-l2/2} 106.1n {vcm-l3/2} 143.5n {vcm-l3/2} 143.6n {vcm-l4/2} 181n {vcm-l4/2}
+ 181.1n {vcm-l5/2} 218.5n {vcm-l5/2} 218.6n {vcm-l6/2} 256n {vcm-l6/2} 256.1n {vcm-l7/2}
+ 293.5n {vcm-l7/2} 293.6n {vcm-l8/2} 331n {vcm-l8/2} 331.1n {vcm-l9/2})
rinp srcp vinp 500
rinn srcn vinn 500

* controls of each cycle: IN_X from R_-1 to R0, the precharge from F1 to R1
* The precharge closes tc after F1 but opens 0.1 ns after R1: its two edges come from
* different flops, so the window allows the shortest pulse, 4.75 ns at the slow corner.
vin in_s 0 pulse(0 {vdd} {0.05n+tc} 100p 100p 12.4n 37.5n)
vpre pre_s 0 pulse(0 {vdd} {18.8n+tc} 100p 100p {6.25n-tc} 37.5n)
xbin in_x in_s vdd 0 sg13g2_buf_1
xbpre pre_x pre_s vdd 0 sg13g2_buf_1
vcrst crst 0 {vdd}

* trim code of line B, static
vtrim0 trim0 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}

* macro, every other control low
xana vinp vinn vrefp vrefn cm clk vdd 0 trim0 trim1 trim2 trim3 clk_buf comp_q
+ in_x in_x pre_x pre_x 0 0 0 0 0 0 0 0 crst 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ camshare_analog

.control
save v(xana.line_a_p) v(xana.line_a_n) v(xana.line_b_p) v(xana.line_b_n) srcp srcn
let stop = 32.5n + 37.5n*(count - 1)
tran 0.1n $&stop 0 0.5n

* The residue r joins the next share as charge c r on 16 (Cu + c_u) + c + C_H, three halves
* of 16 (Cu + c_u) + c, so it moves the held value by (1 - rho) r / 1.5. The held value's LSB
* is rho LSB, with rho = 16 (Cu + c_u) / (16 (Cu + c_u) + c) = 0.627 (step bench at tt).
* The alias benches' DC runs read rho from 0.614 (ff_hot) to 0.637 (ss_cold) in the clean-clone
* run of c461b71, which moves this figure by 3 % either way; the deck keeps the typical value.
let rho = 0.627
let lsb = 12.5m
let per_volt = (1 - rho)/(1.5*rho*lsb)
let worst = 0
let worst_ratio = 0
let k = 0
while k < count
  let t_read = 30.85n + 37.5n*k
  meas tran ap find v(xana.line_a_p) at=$&t_read
  meas tran an find v(xana.line_a_n) at=$&t_read
  meas tran bp find v(xana.line_b_p) at=$&t_read
  meas tran bn find v(xana.line_b_n) at=$&t_read
  meas tran sp find v(srcp) at=$&t_read
  meas tran sn find v(srcn) at=$&t_read
  let level = sp - sn
  let added_a = (ap - an)*per_volt
  let added_b = (bp - bn)*per_volt
  let common = (ap + an + bp + bn)/4
  echo "level $&level V: line A adds $&added_a LSB, line B $&added_b LSB, common mode $&common V"
  if abs(added_a) > worst
    let worst = abs(added_a)
  end
  if abs(added_b) > worst
    let worst = abs(added_b)
  end
  if abs((ap - an)/level) > worst_ratio
    let worst_ratio = abs((ap - an)/level)
  end
  if abs((bp - bn)/level) > worst_ratio
    let worst_ratio = abs((bp - bn)/level)
  end
  unlet ap an bp bn sp sn
  let k = k + 1
end
let worst_pct = 100*worst_ratio
echo "line_residue_lsb = $&worst"
echo "line_residue_pct = $&worst_pct"
.endc
.end
