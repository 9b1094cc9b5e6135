* Conversion common mode of the comparator inputs, for the comparator benches

* The lines are precharged to VREFP before they share, which lifts a converting bank's node
* above VCM by c_line / C_node (VREFP - VCM). Here c_line is the line's own capacitance, which
* the precharge charges, and C_node is all that the node carries while converting, with the LSB
* node floating behind its bridge. The history drops out at steady state, and the DAC bottoms
* stay at VCM in common mode. We read both from AC probes on the static macro at the bench's
* own corner, on bank A (line A, tied to code 4), and set the result as the parameter common.
* The macro is then taken out by alterparam and reset, because the comparator's own transients
* need none of it and would run far slower with it.
* Switch charge is left out. On the circuit of d3318d1 this gave 0.723, 0.721 and 0.723 V at
* tt, ss_cold and ff_hot, where a whole-circuit deck of camshare/deck.py on the extracted array
* read the node before F5 at 0.731, 0.729 and 0.736 V, and 0.003 to 0.005 V higher at the
* strobes. At those readings the noise estimate of comparator_noise.sp is 0.7, 2.2 and 0.6 %
* lower than at the values here.

* probe switch, result and probe bias
* The bias sits near the converting node. Between 0.65 and 0.875 V it moved the result by
* about 2 mV at most at tt, ss_cold and ff_hot (d3318d1).
.param probe=1 common={vcm}
.param probe_level={vcm + (vrefp - vcm)/3}
.csparam probe_vdd={vdd}
.csparam probe_vcm={vcm}
.csparam probe_vrefp={vrefp}
.csparam probe_line={probe_level}

.if (probe == 1)
.options rshunt=1e11

* macro with every control low but the share, select and node reset
vprobe_share probe_share 0 0
vprobe_sel probe_sel 0 0
vprobe_crst probe_crst 0 {vdd}
vprobe_cm probe_cm 0 {vcm}
vprobe_refp probe_refp 0 {vrefp}
vprobe_refn probe_refn 0 {vrefn}
xana probe_cm probe_cm probe_refp probe_refn probe_cm 0 vdd 0 0 0 vdd 0 probe_clk probe_q
+ 0 0 0 0 0 0 0 0 probe_sel 0 probe_share 0 probe_crst 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ camshare_analog

* probes, line B sampling at VCM
vp_line_a_p xana.line_a_p 0 dc {probe_level} ac 0
vp_line_a_n xana.line_a_n 0 dc {probe_level} ac 0
vp_lsb_p xana.lsb_p 0 dc {vcm} ac 0
vp_lsb_n xana.lsb_n 0 dc {vcm} ac 0
vp_hist_p xana.hist_p 0 dc {probe_level} ac 0
vp_hist_n xana.hist_n 0 dc {probe_level} ac 0
vp_line_b_p xana.line_b_p 0 dc {vcm} ac 0
vp_line_b_n xana.line_b_n 0 dc {vcm} ac 0
.endif

.control
* Values are kept in variables, because destroy all, which keeps ngspice's memory down on the
* macro, also removes every vector.
set vdd_level = "$&probe_vdd"
set vcm_level = "$&probe_vcm"
set vrefp_level = "$&probe_vrefp"
set line_level = "$&probe_line"

* line A alone, as the precharge leaves it
alter @vp_line_a_p[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_line_a_p))/(2*pi*1e6)*1e15
set line_p = "$&c"
destroy all
alter @vp_line_a_p[acmag]=0
alter @vp_line_a_n[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_line_a_n))/(2*pi*1e6)*1e15
set line_n = "$&c"
destroy all
alter @vp_line_a_n[acmag]=0

* the converting node, units shared, select on, node reset off
alter @vprobe_share[dc]=$vdd_level
alter @vprobe_sel[dc]=$vdd_level
alter @vprobe_crst[dc]=0
alter @vp_lsb_p[dc]=$line_level
alter @vp_lsb_n[dc]=$line_level
alter @vp_line_a_p[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_line_a_p))/(2*pi*1e6)*1e15
set node_p = "$&c"
let c = imag(i(vp_lsb_p))/(2*pi*1e6)*1e15
set bridge_p = "$&c"
destroy all
alter @vp_line_a_p[acmag]=0
alter @vp_lsb_p[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_lsb_p))/(2*pi*1e6)*1e15
set lsb_p = "$&c"
destroy all
alter @vp_lsb_p[acmag]=0
alter @vp_line_a_n[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_line_a_n))/(2*pi*1e6)*1e15
set node_n = "$&c"
let c = imag(i(vp_lsb_n))/(2*pi*1e6)*1e15
set bridge_n = "$&c"
destroy all
alter @vp_line_a_n[acmag]=0
alter @vp_lsb_n[acmag]=1
ac lin 1 1e6 1e6
let c = -imag(i(vp_lsb_n))/(2*pi*1e6)*1e15
set lsb_n = "$&c"
destroy all

* common mode, then the benches' own circuit alone
let line_ff = ($line_p + $line_n)/2
let node_ff = ($node_p - $bridge_p^2/$lsb_p + $node_n - $bridge_n^2/$lsb_n)/2
if line_ff < 100 | node_ff < 2*line_ff
  echo "conversion common mode: line $&line_ff fF, node $&node_ff fF, which the macro cannot give"
  quit 1
end
let input_cm_v = $vcm_level + line_ff/node_ff*($vrefp_level - $vcm_level)
echo "line_cap_ff = $&line_ff"
echo "node_cap_ff = $&node_ff"
echo "input_cm_v = $&input_cm_v"
alterparam probe=0
alterparam common=$&input_cm_v
reset
.endc
