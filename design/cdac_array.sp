* cdac_array: charge-sharing CDAC of both sides, capacitors only

* The LSB termination unit sits on vcm_plate, not a node named vcm, because ngspice
* takes a node named like a global parameter in a kit subcircuit call for that parameter.
* The fixed bank units have their own bottom nodes (bfa, bfb), which the analog top joins to
* VCM through a switch equal to the group drivers' VCM switch, so every unit samples through
* the same bottom resistance.

* One side. The unit is cap_cmim 4 x 4 um (24.6 fF): large enough for 0.25 % matching
* and kT/C far below the LSB, small enough for the 30 uW clock and switch budget.
* PLUS (top plate) is the signal plate on every unit, because the Metal5 bottom plate
* carries the larger parasitic and sits on a driven node.
.subckt cdac_side ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ hist cmp lsb ba8 ba4 ba2 bb8 bb4 bb2 bfa bfb bl4 bl2 bl1
+ tra0 tra1 tra2 tra3 trb0 trb1 trb2 trb3 la lb vcm_plate vss

* bank A
xua0 ta0 ba8 cap_cmim w=4u l=4u mm_ok=1
xua1 ta1 ba4 cap_cmim w=4u l=4u mm_ok=1
xua2 ta2 ba8 cap_cmim w=4u l=4u mm_ok=1
xua3 ta3 ba2 cap_cmim w=4u l=4u mm_ok=1
xua4 ta4 ba8 cap_cmim w=4u l=4u mm_ok=1
xua5 ta5 ba4 cap_cmim w=4u l=4u mm_ok=1
xua6 ta6 ba8 cap_cmim w=4u l=4u mm_ok=1
xua7 ta7 bfa cap_cmim w=4u l=4u mm_ok=1
xua8 ta8 ba8 cap_cmim w=4u l=4u mm_ok=1
xua9 ta9 ba4 cap_cmim w=4u l=4u mm_ok=1
xua10 ta10 ba8 cap_cmim w=4u l=4u mm_ok=1
xua11 ta11 ba2 cap_cmim w=4u l=4u mm_ok=1
xua12 ta12 ba8 cap_cmim w=4u l=4u mm_ok=1
xua13 ta13 ba4 cap_cmim w=4u l=4u mm_ok=1
xua14 ta14 ba8 cap_cmim w=4u l=4u mm_ok=1
xua15 ta15 bfa cap_cmim w=4u l=4u mm_ok=1

* bank B
xub0 tb0 bb8 cap_cmim w=4u l=4u mm_ok=1
xub1 tb1 bb4 cap_cmim w=4u l=4u mm_ok=1
xub2 tb2 bb8 cap_cmim w=4u l=4u mm_ok=1
xub3 tb3 bb2 cap_cmim w=4u l=4u mm_ok=1
xub4 tb4 bb8 cap_cmim w=4u l=4u mm_ok=1
xub5 tb5 bb4 cap_cmim w=4u l=4u mm_ok=1
xub6 tb6 bb8 cap_cmim w=4u l=4u mm_ok=1
xub7 tb7 bfb cap_cmim w=4u l=4u mm_ok=1
xub8 tb8 bb8 cap_cmim w=4u l=4u mm_ok=1
xub9 tb9 bb4 cap_cmim w=4u l=4u mm_ok=1
xub10 tb10 bb8 cap_cmim w=4u l=4u mm_ok=1
xub11 tb11 bb2 cap_cmim w=4u l=4u mm_ok=1
xub12 tb12 bb8 cap_cmim w=4u l=4u mm_ok=1
xub13 tb13 bb4 cap_cmim w=4u l=4u mm_ok=1
xub14 tb14 bb8 cap_cmim w=4u l=4u mm_ok=1
xub15 tb15 bfb cap_cmim w=4u l=4u mm_ok=1

* history, 8 units plus compensation
* The compensation part is (c + 16 c_u)/2, which puts the IIR coefficient at 1/3. It was cut
* to 19 fF for the first-cut switches, grew to 124 fF with the wide line switches and the
* line-side DAC capacitors (a = 0.3326 at typical), and to 186 fF with the drawn tracks and
* their finger capacitors (61 fF more of c_u and 57 fF more of c), and to 211 fF with S_k at
* 2.5 um and IN_X at 16 um. On the extracted array the history node carries 58 fF of its own
* wiring and shield lanes, against the 5 fF that the schematic estimated, and the step bench
* read a = 0.355 at tt, so the part was cut to 175.6 fF (a = 0.333). With the line-side DAC
* capacitors at 4.8 fF a unit and this part at 157.4 fF, step read 0.327, 0.336 and 0.317 at
* tt, ss_cold and ff_hot. a moved about 0.00075 for each fF here, so the part is 165.5 fF.
* It is drawn as two halves of equal area on either side of the bridge (xhcb below it), so that
* both banks' line caps sit beside a history half. With the whole part on A's side and the
* bridge beside line B's cap of group 2, the extraction gave 0.77 fF from the comparator node
* to B's group of 2 (0.03 fF to A's) and 0.76 fF from the LSB node to line B (0.30 fF to line
* A): bank B's b3 weighed 2 % more than A's at the comparator node, which no line trim nulls.
xh0 hist vss cap_cmim w=4u l=4u mm_ok=1
xh1 hist vss cap_cmim w=4u l=4u mm_ok=1
xh2 hist vss cap_cmim w=4u l=4u mm_ok=1
xh3 hist vss cap_cmim w=4u l=4u mm_ok=1
xh4 hist vss cap_cmim w=4u l=4u mm_ok=1
xh5 hist vss cap_cmim w=4u l=4u mm_ok=1
xh6 hist vss cap_cmim w=4u l=4u mm_ok=1
xh7 hist vss cap_cmim w=4u l=4u mm_ok=1
xhca hist vss cap_cmim w=7.39u l=7.39u mm_ok=1

* LSB section, 4 + 2 + 1 units and the termination unit
xl0 lsb bl4 cap_cmim w=4u l=4u mm_ok=1
xl1 lsb bl4 cap_cmim w=4u l=4u mm_ok=1
xl2 lsb bl4 cap_cmim w=4u l=4u mm_ok=1
xl3 lsb bl4 cap_cmim w=4u l=4u mm_ok=1
xl4 lsb bl2 cap_cmim w=4u l=4u mm_ok=1
xl5 lsb bl2 cap_cmim w=4u l=4u mm_ok=1
xl6 lsb bl1 cap_cmim w=4u l=4u mm_ok=1
xl7 lsb vcm_plate cap_cmim w=4u l=4u mm_ok=1

* bridge, top plate on the LSB node
* The 4-unit LSB group must weigh one switched bank unit, Cu (1 + e), where e carries the
* line-side DAC part of a unit (4.8 fF of MIM, a 5.3 fF finger) and its top's coupling to its
* own bottom. Through the bridge Cb the group weighs
*   W = Cb (4 Cu + c4) / ((Cb + C_L) Cu (1 + e))
* with c4 = 3.0 fF of wiring from the group's bottoms to the LSB node and C_L = 266.8 fF the
* rest of the LSB node: 8 Cu, its wiring and shield lanes, the port wire and the reset switch's
* junctions. Only the MIMs' area terms follow the cap corner, so W holds over corners when Cb
* has the fixed share that the other terms have. That is 75.2 fF of MIM (7.09 um square) beside
* a 65 fF finger capacitor drawn beside it (layout/cdac_array.py, BRIDGE_FINGER_FF), which with
* the MIM's edge and the wiring give 67.5 fF that the cap corner does not move. On the extracted
* array the model bench's caps_convert at tt reads Cb = 142.7 fF, C_L + Cb = 409.5 fF and
* W = 1.0004; the composition gives W a slope of +0.12 % for every MIM area 10 % up and -0.12 %
* for the metal 10 % up.
xbr lsb cmp cap_cmim w=7.09u l=7.09u mm_ok=1
xhcb hist vss cap_cmim w=7.39u l=7.39u mm_ok=1

* line-side DAC capacitors
* Each unit samples with its unit-side parasitic c_u (S_k junctions and gate overlap, the
* track, and the charge S_k leaves behind), which the units alone would convert as a gain
* error of c_u/Cu. These capacitors sit between the bank line and the group's bottom plates,
* so they carry no signal (the line is reset before sharing) but add to each switched unit's
* DAC weight. The MIM part here covers S_k, 4.8 fF a unit: 4.3 fF of junction and overlap and
* the charge that S_k leaves, less what puts the gain near the middle of its window. It was
* 5.8 fF on the schematic with estimated tracks (gain +0.20 % at tt, +1.77 % at ff_hot). On
* the extracted array 5.8 fF read -2.21, -1.40 and -1.51 % at tt, ss_cold and ff_hot, and
* 3.2 fF read +6.10, +5.92 and +6.92 %: about 3 % for each fF a unit. The track part is drawn
* as finger capacitors next to these.
* Top plate on the line, Metal5 plate on the driven node.
xka8 la ba8 cap_cmim w=5.007u l=5.007u mm_ok=1
xka4 la ba4 cap_cmim w=3.525u l=3.525u mm_ok=1
xka2 la ba2 cap_cmim w=2.477u l=2.477u mm_ok=1
xkb8 lb bb8 cap_cmim w=5.007u l=5.007u mm_ok=1
xkb4 lb bb4 cap_cmim w=3.525u l=3.525u mm_ok=1
xkb2 lb bb2 cap_cmim w=2.477u l=2.477u mm_ok=1

* trim capacitors, binary in what each bit adds to its line, both lines
* Line A carries the same four, tied to a fixed code in the analog top (code 4 on the
* extracted array), so both lines see the same junctions.
* The bit-0 part is the smallest MIM (1.30 um2, 2.1 fF). On the extracted array each trim node
* carries 1.4 to 2.2 fF of its own to vss and the substrate (plate rim, island, lane) and 0.6 to
* 1.0 fF to its lane's neighbours. design/tables/trim_weights.py (make trim-weights) solves that
* capacitor network from the extraction for what each code adds to the line, with the switches'
* junctions in. With the trim lanes side by side next to the line's and MIMs of 2, 4, 8 and
* 16 fF it gives bits of 9.6, 13.5, 19.2 and 24.6 fF and a step of -3.1 fF from code 7 to 8.
* The MIMs here (2.1, 6.3, 13.7 and 29.8 fF) are the ones it solves for equal steps: bits of
* 6.2, 11.3, 20.4 and 37.1 fF, steps of 3.4 to 5.3 fF.
xta0 tra0 vss cap_cmim w=1.14u l=1.145u mm_ok=1
xta1 tra1 vss cap_cmim w=2.0u l=2.0u mm_ok=1
xta2 tra2 vss cap_cmim w=2.975u l=2.975u mm_ok=1
xta3 tra3 vss cap_cmim w=4.405u l=4.405u mm_ok=1
xtb0 trb0 vss cap_cmim w=1.14u l=1.145u mm_ok=1
xtb1 trb1 vss cap_cmim w=2.0u l=2.0u mm_ok=1
xtb2 trb2 vss cap_cmim w=2.975u l=2.975u mm_ok=1
xtb3 trb3 vss cap_cmim w=4.405u l=4.405u mm_ok=1
.ends cdac_side

* both sides
.subckt cdac_array ta0_p ta1_p ta2_p ta3_p ta4_p ta5_p ta6_p ta7_p ta8_p ta9_p ta10_p ta11_p ta12_p ta13_p ta14_p ta15_p
+ tb0_p tb1_p tb2_p tb3_p tb4_p tb5_p tb6_p tb7_p tb8_p tb9_p tb10_p tb11_p tb12_p tb13_p tb14_p tb15_p
+ hist_p cmp_p lsb_p ba8_p ba4_p ba2_p bb8_p bb4_p bb2_p bfa_p bfb_p bl4_p bl2_p bl1_p
+ tra0_p tra1_p tra2_p tra3_p trb0_p trb1_p trb2_p trb3_p la_p lb_p
+ ta0_n ta1_n ta2_n ta3_n ta4_n ta5_n ta6_n ta7_n ta8_n ta9_n ta10_n ta11_n ta12_n ta13_n 
+ ta14_n ta15_n tb0_n tb1_n tb2_n tb3_n tb4_n tb5_n tb6_n tb7_n tb8_n tb9_n tb10_n tb11_n tb12_n 
+ tb13_n tb14_n tb15_n hist_n cmp_n lsb_n ba8_n ba4_n ba2_n bb8_n bb4_n bb2_n bfa_n bfb_n bl4_n bl2_n bl1_n
+ tra0_n tra1_n tra2_n tra3_n trb0_n trb1_n trb2_n trb3_n la_n lb_n
+ vcm_plate vss
xp ta0_p ta1_p ta2_p ta3_p ta4_p ta5_p ta6_p ta7_p ta8_p ta9_p ta10_p ta11_p ta12_p ta13_p ta14_p ta15_p
+ tb0_p tb1_p tb2_p tb3_p tb4_p tb5_p tb6_p tb7_p tb8_p tb9_p tb10_p tb11_p tb12_p tb13_p tb14_p tb15_p
+ hist_p cmp_p lsb_p ba8_p ba4_p ba2_p bb8_p bb4_p bb2_p bfa_p bfb_p bl4_p bl2_p bl1_p
+ tra0_p tra1_p tra2_p tra3_p trb0_p trb1_p trb2_p trb3_p la_p lb_p vcm_plate vss cdac_side
xn ta0_n ta1_n ta2_n ta3_n ta4_n ta5_n ta6_n ta7_n ta8_n ta9_n ta10_n ta11_n ta12_n ta13_n ta14_n ta15_n
+ tb0_n tb1_n tb2_n tb3_n tb4_n tb5_n tb6_n tb7_n tb8_n tb9_n tb10_n tb11_n tb12_n tb13_n tb14_n tb15_n
+ hist_n cmp_n lsb_n ba8_n ba4_n ba2_n bb8_n bb4_n bb2_n bfa_n bfb_n bl4_n bl2_n bl1_n
+ tra0_n tra1_n tra2_n tra3_n trb0_n trb1_n trb2_n trb3_n la_n lb_n vcm_plate vss cdac_side
.ends cdac_array
