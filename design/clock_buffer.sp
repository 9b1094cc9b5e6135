* Clock buffer, two inverters so clk_out is in phase with clk_in

.subckt clock_buffer clk_in clk_out vdd vss

* first stage
xn1 clk_mid clk_in vss vss sg13_lv_nmos w=3u l=0.13u            $ fanout of about 4 into the output stage
xp1 clk_mid clk_in vdd vdd sg13_lv_pmos w=6u l=0.13u

* output stage
* Sized for a 92 ps edge at the far end of the 60 fF wire at ss_cold. Larger costs about 1 uW per um.
xn2 clk_out clk_mid vss vss sg13_lv_nmos w=11u l=0.13u ng=4
xp2 clk_out clk_mid vdd vdd sg13_lv_pmos w=22u l=0.13u ng=8     $ twice the NMOS for equal edges at ss_cold

.ends clock_buffer
