* StrongARM comparator with its strobe gate and output latch

.subckt strongarm inp inn clk stb q qb vdd vss

* strobe gate, clk AND stb
* clk is placed next to the output in the NMOS stack because it is the late input.
xg1 strobe_b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ small, clk pin load of about 1 fF
xg2 strobe_b stb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg3 strobe_b clk gate_mid vss sg13_lv_nmos w=0.6u l=0.13u       $ stacked pair, slightly wider
xg4 gate_mid stb vss vss sg13_lv_nmos w=0.6u l=0.13u
xg5 strobe strobe_b vss vss sg13_lv_nmos w=1u l=0.13u           $ drives about 8 fF of tail and reset gates
xg6 strobe strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* tail and input pair
* We use an NMOS pair because the inputs sit at 0.72 to 0.74 V while converting. That is above
* VCM, because the lines are precharged to VREFP (benches/conversion_cm.sp). At 1.08 V a PMOS
* pair would get only about 0.35 V of source-gate voltage, below its threshold at ss_cold.
xm0 tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2          $ switch, keeps the tail node near vss
xm1 int_p inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2           $ gm/ID 7 at tt and 9.5 at ss_cold at 0.72 V, noise below 1 mV
xm2 int_n inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* regeneration
xm3 lat_p lat_n int_p vss sg13_lv_nmos w=1u l=0.13u             $ quarter of the pair, little load on int nodes
xm4 lat_n lat_p int_n vss sg13_lv_nmos w=1u l=0.13u
xm5 lat_p lat_n vdd vdd sg13_lv_pmos w=1u l=0.13u               $ decision in 1.25 ns at ss_cold
xm6 lat_n lat_p vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset to vdd
xm7 lat_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ reset well inside the 6.25 ns low phase
xm8 lat_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm9 int_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm10 int_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters
* The latch must not load lat_p and lat_n directly. Its state changes their capacitance
* and gave the previous decision an offset of more than 1 mV.
xi1 set lat_p vss vss sg13_lv_nmos w=0.3u l=0.13u               $ small equal loads on the latch nodes
xi2 set lat_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3 reset lat_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4 reset lat_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* NOR latch, holds q through reset
xl1 q_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u               $ series PMOS at twice the NMOS
xl2 q qb q_mid vdd sg13_lv_pmos w=1u l=0.13u
xl3 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u                 $ drives one sg13g2_buf_1 input
xl4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl5 qb_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u
xl6 qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u
xl7 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xl8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends strongarm
