* Bottom-plate driver for one group of units, both sides, vcm-based switching

.subckt bottom_driver up dn bot_p bot_n vrefp vrefn vcm vdd vss units=1
* The VCM switch's junctions load every group's bottoms alike, so the reference path of a group
* smaller than 4 units is sized as for 4. At 0.8 um of pmos the group of 2 had settled to 88 %
* of its step at the next strobe at ss_cold (dynamic bench, run of c461b71), which read as a
* light b3 step and a heavy LSB section.
.param drive={max(units, 4)}

* break before make
* A reference switch turns on only once vcm_off is high, and vcm turns back on
* only after both reference enables have fallen, so no edge makes and breaks together.
xnor_up_n1 nor_up up vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_up_n2 nor_up gu vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_up_p1 nor_up_m up vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_up_p2 nor_up gu nor_up_m vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_dn_n1 nor_dn dn vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_dn_n2 nor_dn gd vss vss sg13_lv_nmos w=0.3u l=0.13u
xnor_dn_p1 nor_dn_m dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnor_dn_p2 nor_dn gd nor_dn_m vdd sg13_lv_pmos w=0.6u l=0.13u

* vcm enables, vcm_off is taken after vcm_on so that it rises only once the nmos is off
xvna_n1 vcm_nand nor_up vna_m vss sg13_lv_nmos w=2u l=0.13u
xvna_n2 vna_m nor_dn vss vss sg13_lv_nmos w=2u l=0.13u
xvna_p1 vcm_nand nor_up vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xvna_p2 vcm_nand nor_dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xvon_n vcm_on vcm_nand vss vss sg13_lv_nmos w=10u l=0.13u        $ 128 um of VCM switch gate
xvon_p vcm_on vcm_nand vdd vdd sg13_lv_pmos w=20u l=0.13u
xvoff_n vcm_off vcm_on vss vss sg13_lv_nmos w=10u l=0.13u
xvoff_p vcm_off vcm_on vdd vdd sg13_lv_pmos w=20u l=0.13u

* reference enables, gu_b = nand(up, vcm_off), gu its inverse, same for dn
xgub_n1 gu_b up gub_m vss sg13_lv_nmos w={max(0.3u, 0.2u*drive)} l=0.13u
xgub_n2 gub_m vcm_off vss vss sg13_lv_nmos w={max(0.3u, 0.2u*drive)} l=0.13u
xgub_p1 gu_b up vdd vdd sg13_lv_pmos w={max(0.3u, 0.1u*drive)} l=0.13u
xgub_p2 gu_b vcm_off vdd vdd sg13_lv_pmos w={max(0.3u, 0.1u*drive)} l=0.13u
xgu_n gu gu_b vss vss sg13_lv_nmos w={max(0.15u, 0.08u*drive)} l=0.13u
xgu_p gu gu_b vdd vdd sg13_lv_pmos w={max(0.3u, 0.16u*drive)} l=0.13u
xgdb_n1 gd_b dn gdb_m vss sg13_lv_nmos w={max(0.3u, 0.2u*drive)} l=0.13u
xgdb_n2 gdb_m vcm_off vss vss sg13_lv_nmos w={max(0.3u, 0.2u*drive)} l=0.13u
xgdb_p1 gd_b dn vdd vdd sg13_lv_pmos w={max(0.3u, 0.1u*drive)} l=0.13u
xgdb_p2 gd_b vcm_off vdd vdd sg13_lv_pmos w={max(0.3u, 0.1u*drive)} l=0.13u
xgd_n gd gd_b vss vss sg13_lv_nmos w={max(0.15u, 0.08u*drive)} l=0.13u
xgd_p gd gd_b vdd vdd sg13_lv_pmos w={max(0.3u, 0.16u*drive)} l=0.13u

* p side: vrefp on up, vrefn on dn
* vrefp goes through a pmos alone (vsg = 1.0 V) and vrefn through an nmos alone (vgs >= 0.88 V).
* 0.4 um pmos and 0.3 um nmos per unit keep the driver below 1/10 of the S_k resistance.
xrp_p bot_p gu_b vrefp vdd sg13_lv_pmos w={0.4u*drive} l=0.13u
xrn_p bot_p gd vrefn vss sg13_lv_nmos w={0.3u*drive} l=0.13u

* n side: vrefn on up, vrefp on dn
xrp_n bot_n gd_b vrefp vdd sg13_lv_pmos w={0.4u*drive} l=0.13u
xrn_n bot_n gu vrefn vss sg13_lv_nmos w={0.3u*drive} l=0.13u

xvcm bot_p bot_n vcm_on vcm_off vcm vdd vss vcm_switch
.ends bottom_driver

* VCM switch of every group and of the fixed units
* While a bank samples, each unit draws its charge through its own group's VCM switch,
* one unit at a time, so every group gets the same switch whatever its size. Otherwise a
* unit of the 2-unit group samples through four times the resistance of one in the 8-unit
* group and the even and odd taps differ. The switch must also hold the bottom node while
* S_k opens: the bottom's bounce under S_k's charge depends on the group's capacitance, and
* c_u keeps 14 % of it in the held value. At ss_cold the taps bench read a spread of 2.2 %
* at 6 um, 1.3 % at 16 um, 0.78 % at 24 um and 0.40 % at 32 um.
* The switch also settles the bottoms after the line's precharge, which kicks them through the
* line-side DAC capacitors by up to 0.16 V differential. At 32 um they recovered with about
* 1.7 ns at ss_cold, so the line, left floating at R1, kept 0.37 % of its level (0.09 LSB);
* at 64 um they settle before R1 and the line keeps 1 uV (line reset bench).
.subckt vcm_switch bot_p bot_n on off cm vdd vss
xn_p bot_p on cm vss sg13_lv_nmos w=64u l=0.13u
xp_p bot_p off cm vdd sg13_lv_pmos w=64u l=0.13u
xn_n bot_n on cm vss sg13_lv_nmos w=64u l=0.13u
xp_n bot_n off cm vdd sg13_lv_pmos w=64u l=0.13u
.ends vcm_switch
