gm/ID of sg13_lv_nmos and sg13_lv_pmos at |VDS| = 0.6 V
@HEADER@

vsup vdd 0 {vdd}
vgn gn 0 0
bgp gp 0 v={vdd}-v(gn)

* nmos, drain at 0.6 V
vdn13 dn13 0 0.6
vdn26 dn26 0 0.6
xn13 dn13 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xn26 dn26 gn 0 0 sg13_lv_nmos w=1u l=0.26u

* pmos, drain at vdd - 0.6 V
vdp13 dp13 0 {vdd-0.6}
vdp26 dp26 0 {vdd-0.6}
xp13 dp13 gp vdd vdd sg13_lv_pmos w=1u l=0.13u
xp26 dp26 gp vdd vdd sg13_lv_pmos w=1u l=0.26u

.control
dc vgn 0 @VDD@ 0.005
wrdata @OUT@ i(vdn13) i(vdn26) i(vdp13) i(vdp26)
.endc
.end
