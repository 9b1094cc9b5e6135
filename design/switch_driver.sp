* Switch driver: two inverters from VDD between a controller output and the gates of one switch control

.subckt switch_driver in out vdd vss wn=1u

* input stage, the only load on the controller's output cell
xn1 mid in vss vss sg13_lv_nmos w=0.75u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* output stage, sized per control for a fan-out of about 5 into its gates
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={2*wn} l=0.13u
.ends switch_driver
