DAC settling testbench: one 8-unit bottom driver through 16 tap switches and SEL to the comparator node
.include $ROOT/design/tgate.sp
.include $ROOT/design/camshare_analog.sp
.include $ROOT/design/tap_gate.sp
.include $ROOT/design/bottom_driver.sp

.options method=gear reltol=1e-4
* node start, p side, below vcm so that the step crosses vcm where the switches are weakest
.param vstart=-0.07

* supplies and references, 20 ohm each
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
vrefn_src vrefn_s 0 {vrefn}
vcm_src vcm_s 0 {vcm}
rrefp vrefp_s vrefp 20
rrefn vrefn_s vrefn 20
rcm vcm_s vcm 20
vinit_p_src init_p 0 {vcm+vstart}
vinit_n_src init_n 0 {vcm-vstart}

* controls through kit buffers, up 1.5 ns after the clock edges at 20 ns and 60 ns, the late
* bound of the controller's output window (benches/fixture.sp)
vrst rst_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vup up_s 0 pwl(0 0 21.5n 0 21.6n {vdd} 61.5n {vdd} 61.6n 0)
xbrst rst rst_s vdd 0 sg13g2_buf_1
xbup up up_s vdd 0 sg13g2_buf_1
vdn dn 0 0

* comparator node preset, then released before the step
xrst_p cmp_p init_p rst vdd 0 node_reset_switch
xrst_n cmp_n init_n rst vdd 0 node_reset_switch

* the group under test and its 8 units a side
xbd up dn bot_p bot_n vrefp vrefn vcm vdd 0 bottom_driver units=8
xu_p1 top_p1 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p2 top_p2 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p3 top_p3 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p4 top_p4 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p5 top_p5 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p6 top_p6 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p7 top_p7 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_p8 top_p8 bot_p cap_cmim w=4u l=4u mm_ok=1
xu_n1 top_n1 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n2 top_n2 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n3 top_n3 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n4 top_n4 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n5 top_n5 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n6 top_n6 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n7 top_n7 bot_n cap_cmim w=4u l=4u mm_ok=1
xu_n8 top_n8 bot_n cap_cmim w=4u l=4u mm_ok=1

* the other 8 units, bottoms at vcm
xs_p9 top_p9 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p10 top_p10 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p11 top_p11 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p12 top_p12 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p13 top_p13 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p14 top_p14 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p15 top_p15 vcm cap_cmim w=4u l=4u mm_ok=1
xs_p16 top_p16 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n9 top_n9 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n10 top_n10 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n11 top_n11 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n12 top_n12 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n13 top_n13 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n14 top_n14 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n15 top_n15 vcm cap_cmim w=4u l=4u mm_ok=1
xs_n16 top_n16 vcm cap_cmim w=4u l=4u mm_ok=1

* estimated wire: tracks from the units to S_k and the group's finger capacitor, as the extracted array gives them (5.30 fF a unit)
ctrack_p1 top_p1 0 5.3f
ctrack_n1 top_n1 0 5.3f
ctrack_p2 top_p2 0 5.3f
ctrack_n2 top_n2 0 5.3f
ctrack_p3 top_p3 0 5.3f
ctrack_n3 top_n3 0 5.3f
ctrack_p4 top_p4 0 5.3f
ctrack_n4 top_n4 0 5.3f
ctrack_p5 top_p5 0 5.3f
ctrack_n5 top_n5 0 5.3f
ctrack_p6 top_p6 0 5.3f
ctrack_n6 top_n6 0 5.3f
ctrack_p7 top_p7 0 5.3f
ctrack_n7 top_n7 0 5.3f
ctrack_p8 top_p8 0 5.3f
ctrack_n8 top_n8 0 5.3f
ctrack_p9 top_p9 0 5.3f
ctrack_n9 top_n9 0 5.3f
ctrack_p10 top_p10 0 5.3f
ctrack_n10 top_n10 0 5.3f
ctrack_p11 top_p11 0 5.3f
ctrack_n11 top_n11 0 5.3f
ctrack_p12 top_p12 0 5.3f
ctrack_n12 top_n12 0 5.3f
ctrack_p13 top_p13 0 5.3f
ctrack_n13 top_n13 0 5.3f
ctrack_p14 top_p14 0 5.3f
ctrack_n14 top_n14 0 5.3f
ctrack_p15 top_p15 0 5.3f
ctrack_n15 top_n15 0 5.3f
ctrack_p16 top_p16 0 5.3f
ctrack_n16 top_n16 0 5.3f
cfinger_p node_p bot_p 42.4f
cfinger_n node_n bot_n 42.4f

* S_k of all 16 units, share held high
xt1 0 0 vdd top_p1 node_p top_n1 node_n vdd 0 tap_gate
xt2 0 0 vdd top_p2 node_p top_n2 node_n vdd 0 tap_gate
xt3 0 0 vdd top_p3 node_p top_n3 node_n vdd 0 tap_gate
xt4 0 0 vdd top_p4 node_p top_n4 node_n vdd 0 tap_gate
xt5 0 0 vdd top_p5 node_p top_n5 node_n vdd 0 tap_gate
xt6 0 0 vdd top_p6 node_p top_n6 node_n vdd 0 tap_gate
xt7 0 0 vdd top_p7 node_p top_n7 node_n vdd 0 tap_gate
xt8 0 0 vdd top_p8 node_p top_n8 node_n vdd 0 tap_gate
xt9 0 0 vdd top_p9 node_p top_n9 node_n vdd 0 tap_gate
xt10 0 0 vdd top_p10 node_p top_n10 node_n vdd 0 tap_gate
xt11 0 0 vdd top_p11 node_p top_n11 node_n vdd 0 tap_gate
xt12 0 0 vdd top_p12 node_p top_n12 node_n vdd 0 tap_gate
xt13 0 0 vdd top_p13 node_p top_n13 node_n vdd 0 tap_gate
xt14 0 0 vdd top_p14 node_p top_n14 node_n vdd 0 tap_gate
xt15 0 0 vdd top_p15 node_p top_n15 node_n vdd 0 tap_gate
xt16 0 0 vdd top_p16 node_p top_n16 node_n vdd 0 tap_gate

* the group's line-side DAC capacitor, as in the array
xk_p node_p bot_p cap_cmim w=5.509u l=5.509u mm_ok=1
xk_n node_n bot_n cap_cmim w=5.509u l=5.509u mm_ok=1

* line estimate 90 fF (switch junctions, trim, wire), select switch, comparator node 70 fF
* (bridge into the LSB section, comparator input and wire)
xline_p node_p 0 cap_cmim w=7.7u l=7.7u mm_ok=0
xline_n node_n 0 cap_cmim w=7.7u l=7.7u mm_ok=0
xsel_p node_p cmp_p vdd vdd 0 sel_switch
xsel_n node_n cmp_n vdd vdd 0 sel_switch
xcmp_p cmp_p 0 cap_cmim w=6.8u l=6.8u mm_ok=0
xcmp_n cmp_n 0 cap_cmim w=6.8u l=6.8u mm_ok=0

.control
save vdd cmp_p cmp_n node_p node_n bot_p bot_n up xbd.gu_b xbd.gu xbd.vcm_on xbd.vcm_off i(vrefp_src) i(vrefn_src) i(vdd)
tran 10p 80n

meas tran start_p find v(cmp_p) at=20n
meas tran start_n find v(cmp_n) at=20n
meas tran late_p find v(cmp_p) at=26.25n
meas tran late_n find v(cmp_n) at=26.25n
meas tran final_p find v(cmp_p) at=58n
meas tran final_n find v(cmp_n) at=58n
let step = (final_p - final_n) - (start_p - start_n)
let step_mv = step*1e3
let lsb_node = step/32
let err = abs(((late_p - late_n) - (final_p - final_n))/lsb_node)
echo "dac_step_mv = $&step_mv"
echo "dac_settle_lsb = $&err"

* break before make: vcm off before a reference on, and the reverse on the way back
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
meas tran t_non_off when v(xbd.vcm_on)=$&half fall=1
meas tran t_pon_off when v(xbd.vcm_off)=$&half rise=1
meas tran t_pref_on when v(xbd.gu_b)=$&half fall=1
meas tran t_nref_on when v(xbd.gu)=$&half rise=1
meas tran t_pref_off when v(xbd.gu_b)=$&half rise=1
meas tran t_nref_off when v(xbd.gu)=$&half fall=1
meas tran t_non_on when v(xbd.vcm_on)=$&half rise=1
meas tran t_pon_on when v(xbd.vcm_off)=$&half fall=1
let gap_make = (min(t_pref_on, t_nref_on) - max(t_non_off, t_pon_off))*1e12
let gap_break = (min(t_non_on, t_pon_on) - max(t_pref_off, t_nref_off))*1e12
echo "bbm_on_ps = $&gap_make"
echo "bbm_off_ps = $&gap_break"

* reference charge and driver energy for one step up and back
meas tran q_refp integ i(vrefp_src) from=20n to=80n
meas tran q_refn integ i(vrefn_src) from=20n to=80n
meas tran q_vdd integ i(vdd) from=20n to=80n
let e_ref = -(q_refp*1.0 + q_refn*0.2)*1e15
let e_vdd = -q_vdd*vdd_level*1e15
echo "ref_energy_fj = $&e_ref"
echo "driver_energy_fj = $&e_vdd"
.endc
.end
