* camshare_analog: analog core of camshare, both sides. The capacitor array is drawn, and its
* extraction brings the unit tracks, the finger capacitors and the group wiring; the wires that
* run outside the array are estimated here.
* The common-mode input is called cm in here. ngspice turned a node named vcm, like the
* global parameter, into a node of its own on the array's instance line.

* line switches
* IN_X and the end-of-frame reset conduct near VCM, where at ss_cold (1.08 V, -20 C) neither
* device has more than about 0.05 V of overdrive and the gate reads 55 to 120 kohm um
* (doc/sizing_tables.png). The line is precharged to VREFP before it shares, so the history and
* the lines of a converting bank sit near 0.75 V, where the gate reads 8.4 kohm um at ss_cold.
* Their junctions sit on the input, line, history and comparator nodes, which are driven or
* reset, so only the line's share of them moves the IIR coefficient, and the history
* compensation takes it up.

* IN_X: 500 ohm source, line and one unit settle in the 6.25 ns sample
.subckt in_switch a b en vdd vss
x a b en vdd vss tgate wn=16u wp=16u
.ends in_switch

* line reset with the units: line and 16 units, about 690 fF, to VCM from R12 to F15
.subckt reset_switch a b en vdd vss
x a b en vdd vss tgate wn=8u wp=8u
.ends reset_switch

* line precharge to VREFP from F1 to R1, PMOS alone
* A reset to VCM through the 8 um transmission gate left 8.5 % of a 0.05 V level on the line
* at ss_cold, a 17th tap of the filter (line reset bench). The PMOS ends with 1.0 V of
* source-gate voltage, about 730 ohm at 4 um and ss_cold, so 290 fF of line settles with
* 0.2 ns against the 6.25 ns window and carries only common mode into the share.
.subckt precharge_switch line ref en vdd vss
xp line enb ref vdd sg13_lv_pmos w=4u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends precharge_switch

* H_X: 0.05 % sharing with the history in 18.75 ns
.subckt hist_switch a b en vdd vss
x a b en vdd vss tgate wn=6u wp=6u
.ends hist_switch

* SEL_X: carries the DAC charge of the comparator node within 5 ns
.subckt sel_switch a b en vdd vss
x a b en vdd vss tgate wn=8u wp=8u
.ends sel_switch

* comparator and LSB node resets: 250 fF over 3.5 slots
.subckt node_reset_switch a b en vdd vss
x a b en vdd vss tgate wn=3u wp=3u
.ends node_reset_switch

* trim: static; bit 3, 30 fF and its node, follows the line in 0.57 ns at 0.6 V and in 0.09 ns
* at 0.75 V at ss_cold (55 and 8.4 kohm um at 3 um). At 1.5 um the nodes took 1.3 to 2.9 ns
* near VCM, so a heavier line B kept more of each DAC step than line A.
* A switch that is on adds its own far-side junctions to the line, about 2.7 fF per um, so
* each bit's switch scales with its capacitor. Equal 1.5 um switches made the 2 and 4 fF bits
* act like 6 and 8 fF, and the code stepped backwards at every carry.
.subckt trim_switch a b en vdd vss bit=3
x a b en vdd vss tgate wn={3u*pwr(2, bit - 3)} wp={3u*pwr(2, bit - 3)}
.ends trim_switch

* The fixed units' bottoms, held at VCM through the same switch as a group's
.subckt fixed_bottom bot_p bot_n cm vdd vss
xvcm bot_p bot_n vdd vss cm vdd vss vcm_switch
.ends fixed_bottom

* analog core
.subckt camshare_analog vinp vinn vrefp vrefn cm clk vdd vss trim0 trim1 trim2 trim3
+ clk_buf comp_q
+ in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb
+ en_a0 en_a1 en_a2 en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15
+ a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d



* switch drivers
* Every control that drives switch gates gets its own driver, so the controller's output
* cell sees one 2.25 um input. Loads are both sides' gates, with the TG's own inverter.
xdrv_in_a in_a in_a_g vdd vss switch_driver wn=3u           $ 44 um of IN_X
xdrv_in_b in_b in_b_g vdd vss switch_driver wn=3u
xdrv_pre_a pre_a pre_a_g vdd vss switch_driver wn=0.5u      $ 2 um, the precharge's own inverter
xdrv_pre_b pre_b pre_b_g vdd vss switch_driver wn=0.5u
xdrv_rst_a rst_a rst_a_g vdd vss switch_driver wn=1.5u      $ 22 um of line reset
xdrv_rst_b rst_b rst_b_g vdd vss switch_driver wn=1.5u
xdrv_hist_a hist_a hist_a_g vdd vss switch_driver wn=1u     $ 16.5 um of H_X
xdrv_hist_b hist_b hist_b_g vdd vss switch_driver wn=1u
xdrv_sel_a sel_a sel_a_g vdd vss switch_driver wn=1.5u      $ 22 um of SEL_X
xdrv_sel_b sel_b sel_b_g vdd vss switch_driver wn=1.5u
xdrv_share_a share_a share_a_g vdd vss switch_driver wn=1u  $ 9.6 um along 16 tap gates
xdrv_share_b share_b share_b_g vdd vss switch_driver wn=1u
xdrv_crst crst crst_g vdd vss switch_driver wn=1u           $ 16.5 um of node resets
xdrv_stb stb stb_g vdd vss switch_driver wn=0.5u            $ strobe gate, 1.1 um
cw_in_a in_a_g vss 20f $ estimated wire: IN_X of both sides
cw_in_b in_b_g vss 20f $ estimated wire: IN_X of both sides
cw_pre_a pre_a_g vss 10f $ estimated wire: precharge of both sides
cw_pre_b pre_b_g vss 10f $ estimated wire: precharge of both sides
cw_rst_a rst_a_g vss 10f $ estimated wire: line reset of both sides
cw_rst_b rst_b_g vss 10f $ estimated wire: line reset of both sides
cw_hist_a hist_a_g vss 10f $ estimated wire: H_X of both sides
cw_hist_b hist_b_g vss 10f $ estimated wire: H_X of both sides
cw_sel_a sel_a_g vss 10f $ estimated wire: SEL_X of both sides
cw_sel_b sel_b_g vss 10f $ estimated wire: SEL_X of both sides
cw_share_a share_a_g vss 20f $ estimated wire: along 16 tap gates
cw_share_b share_b_g vss 20f $ estimated wire: along 16 tap gates
cw_crst crst_g vss 15f $ estimated wire: four node resets
cw_stb stb_g vss 5f $ estimated wire: strobe gate

* clock buffer and its distribution
xclk clk clk_buf vdd vss clock_buffer
cw_clk clk_buf vss 60f $ estimated wire: clock spine past 32 tap gates

* capacitor array
xcdac ta0_p ta1_p ta2_p ta3_p ta4_p ta5_p ta6_p ta7_p ta8_p ta9_p ta10_p ta11_p ta12_p ta13_p ta14_p ta15_p
+ tb0_p tb1_p tb2_p tb3_p tb4_p tb5_p tb6_p tb7_p tb8_p tb9_p tb10_p tb11_p tb12_p tb13_p tb14_p tb15_p
+ hist_p cmp_p lsb_p ba8_p ba4_p ba2_p bb8_p bb4_p bb2_p bfa_p bfb_p bl4_p bl2_p bl1_p
+ tra0_p tra1_p tra2_p tra3_p trb0_p trb1_p trb2_p trb3_p line_a_p line_b_p
+ ta0_n ta1_n ta2_n ta3_n ta4_n ta5_n ta6_n ta7_n ta8_n ta9_n ta10_n ta11_n ta12_n ta13_n ta14_n ta15_n
+ tb0_n tb1_n tb2_n tb3_n tb4_n tb5_n tb6_n tb7_n tb8_n tb9_n tb10_n tb11_n tb12_n tb13_n tb14_n tb15_n
+ hist_n cmp_n lsb_n ba8_n ba4_n ba2_n bb8_n bb4_n bb2_n bfa_n bfb_n bl4_n bl2_n bl1_n
+ tra0_n tra1_n tra2_n tra3_n trb0_n trb1_n trb2_n trb3_n line_a_n line_b_n
+ cm vss cdac_array

* sampling switches S_k and their tap gates, both sides
* Each S_k sits where its unit's track leaves the drawn array. The array mirrors
* the p and n sides, so a tap gate's s and sb run to both of its S_k.
xta0 clk_buf en_a0 share_a_g ta0_p line_a_p ta0_n line_a_n vdd vss tap_gate
xta1 clk_buf en_a1 share_a_g ta1_p line_a_p ta1_n line_a_n vdd vss tap_gate
xta2 clk_buf en_a2 share_a_g ta2_p line_a_p ta2_n line_a_n vdd vss tap_gate
xta3 clk_buf en_a3 share_a_g ta3_p line_a_p ta3_n line_a_n vdd vss tap_gate
xta4 clk_buf en_a4 share_a_g ta4_p line_a_p ta4_n line_a_n vdd vss tap_gate
xta5 clk_buf en_a5 share_a_g ta5_p line_a_p ta5_n line_a_n vdd vss tap_gate
xta6 clk_buf en_a6 share_a_g ta6_p line_a_p ta6_n line_a_n vdd vss tap_gate
xta7 clk_buf en_a7 share_a_g ta7_p line_a_p ta7_n line_a_n vdd vss tap_gate
xta8 clk_buf en_a8 share_a_g ta8_p line_a_p ta8_n line_a_n vdd vss tap_gate
xta9 clk_buf en_a9 share_a_g ta9_p line_a_p ta9_n line_a_n vdd vss tap_gate
xta10 clk_buf en_a10 share_a_g ta10_p line_a_p ta10_n line_a_n vdd vss tap_gate
xta11 clk_buf en_a11 share_a_g ta11_p line_a_p ta11_n line_a_n vdd vss tap_gate
xta12 clk_buf en_a12 share_a_g ta12_p line_a_p ta12_n line_a_n vdd vss tap_gate
xta13 clk_buf en_a13 share_a_g ta13_p line_a_p ta13_n line_a_n vdd vss tap_gate
xta14 clk_buf en_a14 share_a_g ta14_p line_a_p ta14_n line_a_n vdd vss tap_gate
xta15 clk_buf en_a15 share_a_g ta15_p line_a_p ta15_n line_a_n vdd vss tap_gate

xtb0 clk_buf en_b0 share_b_g tb0_p line_b_p tb0_n line_b_n vdd vss tap_gate
xtb1 clk_buf en_b1 share_b_g tb1_p line_b_p tb1_n line_b_n vdd vss tap_gate
xtb2 clk_buf en_b2 share_b_g tb2_p line_b_p tb2_n line_b_n vdd vss tap_gate
xtb3 clk_buf en_b3 share_b_g tb3_p line_b_p tb3_n line_b_n vdd vss tap_gate
xtb4 clk_buf en_b4 share_b_g tb4_p line_b_p tb4_n line_b_n vdd vss tap_gate
xtb5 clk_buf en_b5 share_b_g tb5_p line_b_p tb5_n line_b_n vdd vss tap_gate
xtb6 clk_buf en_b6 share_b_g tb6_p line_b_p tb6_n line_b_n vdd vss tap_gate
xtb7 clk_buf en_b7 share_b_g tb7_p line_b_p tb7_n line_b_n vdd vss tap_gate
xtb8 clk_buf en_b8 share_b_g tb8_p line_b_p tb8_n line_b_n vdd vss tap_gate
xtb9 clk_buf en_b9 share_b_g tb9_p line_b_p tb9_n line_b_n vdd vss tap_gate
xtb10 clk_buf en_b10 share_b_g tb10_p line_b_p tb10_n line_b_n vdd vss tap_gate
xtb11 clk_buf en_b11 share_b_g tb11_p line_b_p tb11_n line_b_n vdd vss tap_gate
xtb12 clk_buf en_b12 share_b_g tb12_p line_b_p tb12_n line_b_n vdd vss tap_gate
xtb13 clk_buf en_b13 share_b_g tb13_p line_b_p tb13_n line_b_n vdd vss tap_gate
xtb14 clk_buf en_b14 share_b_g tb14_p line_b_p tb14_n line_b_n vdd vss tap_gate
xtb15 clk_buf en_b15 share_b_g tb15_p line_b_p tb15_n line_b_n vdd vss tap_gate


* line switches
xin_a_p vinp line_a_p in_a_g vdd vss in_switch
xpre_a_p line_a_p vrefp pre_a_g vdd vss precharge_switch
xrst_a_p line_a_p cm rst_a_g vdd vss reset_switch
xhist_a_p line_a_p hist_p hist_a_g vdd vss hist_switch
xsel_a_p line_a_p cmp_p sel_a_g vdd vss sel_switch
xin_a_n vinn line_a_n in_a_g vdd vss in_switch
xpre_a_n line_a_n vrefp pre_a_g vdd vss precharge_switch
xrst_a_n line_a_n cm rst_a_g vdd vss reset_switch
xhist_a_n line_a_n hist_n hist_a_g vdd vss hist_switch
xsel_a_n line_a_n cmp_n sel_a_g vdd vss sel_switch

xin_b_p vinp line_b_p in_b_g vdd vss in_switch
xpre_b_p line_b_p vrefp pre_b_g vdd vss precharge_switch
xrst_b_p line_b_p cm rst_b_g vdd vss reset_switch
xhist_b_p line_b_p hist_p hist_b_g vdd vss hist_switch
xsel_b_p line_b_p cmp_p sel_b_g vdd vss sel_switch
xin_b_n vinn line_b_n in_b_g vdd vss in_switch
xpre_b_n line_b_n vrefp pre_b_g vdd vss precharge_switch
xrst_b_n line_b_n cm rst_b_g vdd vss reset_switch
xhist_b_n line_b_n hist_n hist_b_g vdd vss hist_switch
xsel_b_n line_b_n cmp_n sel_b_g vdd vss sel_switch

* trim switches, line B from TRIM, line A tied to code 4
* With line A at code 8, as at first, `make trim` on the extracted array found code 12 for both
* seeds at tt, and with line A at code 4 it found code 6. Neither was a line short of the other:
* bank B's DAC groups and bank A's sampled charge carried parasitics that the other bank's did
* not (doc/failures.md, the banks on a moving input), and the trim offset them with line
* capacitance. On the array drawn alike for both banks, the banks level with B at code 4, the
* same code as line A, so both lines and both IIR coefficients match. That leaves B's trim 4
* codes (0.5 LSB at 90 % of full scale) down and 11 up, against the 5 fF (2.5 codes) of line
* mismatch that the plan allows; line A stays at code 4, where the IIR coefficient was set.
xtrb0_p line_b_p trb0_p trim0 vdd vss trim_switch bit=0
xtrb1_p line_b_p trb1_p trim1 vdd vss trim_switch bit=1
xtrb2_p line_b_p trb2_p trim2 vdd vss trim_switch bit=2
xtrb3_p line_b_p trb3_p trim3 vdd vss trim_switch bit=3
xtra0_p line_a_p tra0_p vss vdd vss trim_switch bit=0
xtra1_p line_a_p tra1_p vss vdd vss trim_switch bit=1
xtra2_p line_a_p tra2_p vdd vdd vss trim_switch bit=2
xtra3_p line_a_p tra3_p vss vdd vss trim_switch bit=3
xtrb0_n line_b_n trb0_n trim0 vdd vss trim_switch bit=0
xtrb1_n line_b_n trb1_n trim1 vdd vss trim_switch bit=1
xtrb2_n line_b_n trb2_n trim2 vdd vss trim_switch bit=2
xtrb3_n line_b_n trb3_n trim3 vdd vss trim_switch bit=3
xtra0_n line_a_n tra0_n vss vdd vss trim_switch bit=0
xtra1_n line_a_n tra1_n vss vdd vss trim_switch bit=1
xtra2_n line_a_n tra2_n vdd vdd vss trim_switch bit=2
xtra3_n line_a_n tra3_n vss vdd vss trim_switch bit=3

* comparator and LSB node resets
xcrst_p cmp_p cm crst_g vdd vss node_reset_switch
xlrst_p lsb_p cm crst_g vdd vss node_reset_switch
xcrst_n cmp_n cm crst_g vdd vss node_reset_switch
xlrst_n lsb_n cm crst_g vdd vss node_reset_switch

* bottom-plate drivers
xdfa bfa_p bfa_n cm vdd vss fixed_bottom
xdfb bfb_p bfb_n cm vdd vss fixed_bottom
xda8 a8u a8d ba8_p ba8_n vrefp vrefn cm vdd vss bottom_driver units=8
xda4 a4u a4d ba4_p ba4_n vrefp vrefn cm vdd vss bottom_driver units=4
xda2 a2u a2d ba2_p ba2_n vrefp vrefn cm vdd vss bottom_driver units=2
xdb8 b8u b8d bb8_p bb8_n vrefp vrefn cm vdd vss bottom_driver units=8
xdb4 b4u b4d bb4_p bb4_n vrefp vrefn cm vdd vss bottom_driver units=4
xdb2 b2u b2d bb2_p bb2_n vrefp vrefn cm vdd vss bottom_driver units=2
xdl4 l4u l4d bl4_p bl4_n vrefp vrefn cm vdd vss bottom_driver units=4
xdl2 l2u l2d bl2_p bl2_n vrefp vrefn cm vdd vss bottom_driver units=2
xdl1 l1u l1d bl1_p bl1_n vrefp vrefn cm vdd vss bottom_driver units=1

* comparator
xcmp cmp_p cmp_n clk_buf stb_g comp_q comp_qb vdd vss strongarm

* estimated wire loads outside the drawn array
cw_line_a_p line_a_p vss 15f $ estimated wire: bank line along 16 switches
cw_line_b_p line_b_p vss 15f $ estimated wire: bank line along 16 switches
cw_hist_p hist_p vss 5f $ estimated wire: history port to the H_X switches
cw_cmp_p cmp_p vss 10f $ estimated wire: comparator port to the comparator and SEL_X
cw_lsb_p lsb_p vss 5f $ estimated wire: LSB port to its reset switch
cw_line_a_n line_a_n vss 15f $ estimated wire: bank line along 16 switches
cw_line_b_n line_b_n vss 15f $ estimated wire: bank line along 16 switches
cw_hist_n hist_n vss 5f $ estimated wire: history port to the H_X switches
cw_cmp_n cmp_n vss 10f $ estimated wire: comparator port to the comparator and SEL_X
cw_lsb_n lsb_n vss 5f $ estimated wire: LSB port to its reset switch
.ends camshare_analog
