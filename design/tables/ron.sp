Switch on-resistance against signal voltage
@HEADER@

vsup vdd 0 {vdd}
vsig s 0 0.6

* 5 mV across each switch, gates fully on
vdn dn s 5m
vdp dp s 5m
vdt dt s 5m
xn dn vdd s 0 sg13_lv_nmos w=1u l=0.13u
xp dp 0 s vdd sg13_lv_pmos w=1u l=0.13u
xtn dt vdd s 0 sg13_lv_nmos w=1u l=0.13u
xtp dt 0 s vdd sg13_lv_pmos w=1u l=0.13u

.control
dc vsig 0.1 1.1 0.01
wrdata @OUT@ i(vdn) i(vdp) i(vdt)
.endc
.end
