# camshare

camshare is a 7-bit differential SAR ADC hard macro on IHP SG13G2 for the baseband of a
2.4 GHz IEEE 802.15.4 receiver. Its capacitor DAC is also the receiver's anti-alias filter. The
input is sampled at 80 MS/s onto one unit capacitor per clock period, and every 16 samples a
bank of units shares its charge with a history capacitor and is converted, at 5 MS/s. The
charge sharing gives

    y(n) = [x(16n-1) + ... + x(16n-16)]/24 + y(n-1)/3

with a notch at every multiple of 5 MHz up to 75 MHz and unity gain at DC. This replaces the
active anti-alias filter, which costs a 1.2 V radio its headroom and power. Full scale is
1.6 V peak to peak, differential, from a 0.8 V reference.

## Block diagram

    VINP/VINN --+-- IN_A --[line A]--+-- S_A0..S_A15 -- 16 units A --+-- bottom drivers A (8, 4, 2)
                |                    +-- H_A --[history, 8 units + compensation]
                |                    +-- SEL_A --+
                +-- IN_B --[line B]--+-- ...     +--[comparator node]-- StrongARM --> controller
                                     +-- SEL_B --+        |
                                                      bridge
                                                          |
                                              [LSB node] 4, 2, 1 + 1 units, bottom drivers
    CLK --> clock buffer --> tap gates (slot enable AND CLK) --> S_k
    controller (SystemVerilog) --> switches, DAC groups, DOUT, DVALID, DBANK

Banks A and B take turns: while one samples, the other shares and converts. Each side (p and n)
has its own array. The clock buffer, tap gates, drivers, comparator and controller serve both.
Before a bank shares, its lines are precharged to VREFP through a PMOS alone (F1 to R1), which
is fully on at that level where a transmission gate near VCM is not at the slow and cold
corner. The history therefore sits at a common mode of about vcm + (1 - r)(VREFP - vcm),
where r is the held ratio, the steady-state held value over the input (about 0.63 at tt, 0.75 V).
Every whole-circuit bench reads r at its own corner before it starts, from two AC probes of
line A at its share and two taps decks (camshare/blocks.py, held_state), and presets the
history from it.

| Block | Source |
|---|---|
| Capacitor array | design/cdac_array.sp |
| Transmission gate | design/tgate.sp |
| Tap gate and S_k | design/tap_gate.sp |
| Clock buffer | design/clock_buffer.sp |
| Bottom-plate driver | design/bottom_driver.sp |
| StrongARM comparator | design/strongarm.sp |
| Switch driver, one for each switch control | design/switch_driver.sp |
| Analog top, with estimated wire loads outside the drawn array | design/camshare_analog.sp |
| Controller | rtl/camshare_ctrl.sv |
| Controller's ORFS configuration, constraints and timing report | flow/ |
| Drawn capacitor array (gdstk) | layout/cdac_array.py |

## Pins and reset

The controller's outputs drive the analog top through one small input each. The flow loads
them with these capacitances, charge over swing on a rising edge, from benches/ctrl_edges.sp
(a kit sg13g2_buf_1 into each kind of load) at tt, ss_cold and ff_hot; the figures name the
runs in the results below.

| Pins | Load inside the macro | Input capacitance |
|---|---|---|
| in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b, sel_a, sel_b, share_a, share_b, crst, stb | one switch driver (0.75/1.5 um input inverter) | 4.3 to 4.7 fF |
| en_a0 to en_a15, en_b0 to en_b15 | one tap gate's enable | 1.1 to 1.2 fF |
| a8u, a8d, b8u, b8d | the 8-unit bottom driver's inputs | 6.4 to 7.1 fF |
| a4u to l1d (the 4-, 2- and 1-unit groups) | a smaller bottom driver's inputs | below the 8-unit figure; not measured apart |
| clk | the clock buffer's first inverter, 3 um NMOS and 6 um PMOS | not measured by a bench |

RST_N is an asynchronous, active-low reset, and its release is synchronized to CLK. While
RST_N is low the logic is held in reset and the start-up clear is on, whether CLK runs or not.
The clear holds RST_A, RST_B, SHARE_A, SHARE_B, HIST_A, HIST_B and CRST high, so the history,
both banks' lines and units and the comparator and LSB nodes are all tied to VCM. After RST_N
rises, the first falling CLK edge leaves the clear on and the second ends it. That second edge
is F0 of frame 0, half a slot before IN_A closes. Every reset therefore ends with at least one
whole CLK period of clear on a running clock, however short the reset was and whether or not
CLK ran during it.

Bank A samples in frame 0, and DVALID first rises at F11 of frame 1, which is the 29th falling
CLK edge after release. With CLK running that is 28 to 29 periods (350 to 362.5 ns) after
RST_N rises, depending on where in the period the release falls. If CLK starts only after the
release, DVALID first rises 28 periods after its first falling edge.

| Row | What it holds |
|---|---|
| startup | RST_N held low for 16 CLK periods with the history preset to +0.7 V differential and a zero input. The first two outputs with DVALID high (frames 1 and 2, banks A and B) must be within 1 LSB of zero at the held node, on transistors at every corner. |
| logic_startup | The controller in Icarus from power-up with CLK running through reset, with CLK starting 29 ns after release, and with a 4 ns reset that holds no CLK edge. No output may be unknown once RST_N has fallen, DVALID must not rise before the clear has held a whole period after release, and it must first rise at the 29th falling edge. |

## Results

The figures below come from `.ci/run` (`make test`, which runs `signoff run` on each
configuration) on a clean clone of commit 8c738e4 with an empty HOME (signoff 1.6c), beside
the shared lock, which ended SIGNOFF OPEN for signoff/camshare.toml (only the pending items
open, the lock check passed, the four planted faults caught) and SIGNOFF PASS for
signoff/cdac_array.toml, in 5687 s on 8 cores. That is over the 90 minutes that CI is kept
under (doc/failures.md, CI over 90 minutes): tones took 48 minutes at ss_cold, and the dynamic
bench, the last to start, ran from minute 67 to 88 of the sign-off. The capacitor array is simulated from its
extraction (Magic, capacitance only) in every bench that holds it: tones, step, bank, alias15,
alias1, dynamic, startup, line_reset, taps and model. The other blocks are schematics, with
estimated wire loads for the wires that run outside the array (bank lines, history,
comparator and LSB ports, clock spine, switch-driver outputs). The sampling and dac_settle
benches hold their own units with the extracted track part (5.30 fF a unit) as estimates.
Every whole-circuit bench holds the fused trim code of its seed from `make trim` on the same
circuit (design/trim_codes.txt; code 4 with no mismatch and for seeds 1 and 2, the code that
line A is tied to). The table is generated by `make datasheet` from that run, as is
doc/results.md, which adds what each row measures and every figure that the command benches
print (each bank's share and held gain, the LSB section's weight, power by supply, the
transistors' SNDR on the dynamic bench's outputs, the flow's slack at each corner).

<!-- results table: generated by camshare/datasheet.py -->
Generated by camshare/datasheet.py from the clean-clone .ci/run of commit 8c738e4 with an empty HOME (signoff 1.6c, 8 cores, 5687 s). Each figure is the worst of the
corner's runs; where a corner has several runs (mismatch seeds), each is given. A dash is
a corner that the row does not hold: power, convert_tt and sndr_tt are stated at tt, and
the logic and flow benches run once (the flow at the kit's slow and fast cell corners).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| reject | at least 22 dB | 24.35 | 24.53 | 24.39 | array extracted |
| iir | 0.313 to 0.353 | 0.3311 | 0.3384 | 0.3221 | array extracted |
| bank | at most 0.5 LSB | 0.04863, 0.05274 | 0.03812, 0.04708 | 0.05184, 0.05647 | array extracted |
| bank_untrimmed | printed | 0.5757, 0.5276 | 0.5876, 0.5662 | 0.5793, 0.5053 | array extracted |
| alias | at least 30 dB | 35.74 | 35.68 | 35.72 | model |
| alias_stretch | at least 33 dB (stretch) | 35.74 | 35.68 | 35.72 | model |
| sndr | at least 36 dB | 38.62 | 38.38 | 38.5 | model |
| sndr_stretch | at least 38 dB (stretch) | 38.62 | 38.38 | 38.5 | model |
| power | at most 150 uW | 62.39 | - | - | array extracted |
| model_gap | at most 1 dB | 0.2077 | 0.04551 | 0.1714 | model and array extracted |
| convert_tt | at most 1 LSB | 1 | - | - | array extracted |
| convert | at most 1 LSB | 1 | 1 | 1 | array extracted |
| logic_bench | at most 0 | 0 | - | - | RTL in Icarus |
| logic_reset | at most 0 | 0 | - | - | RTL in Icarus |
| flow_route | at most 0 | 0 | - | - | routed controller |
| flow_setup | at least 0 ns | 0.1085 | - | - | routed controller |
| flow_hold | at least 0 ns | 0.179 | - | - | routed controller |
| gain | -1 to 3 % | 0.4436 | -0.2604 | 2.152 | array extracted |
| alias15 | at least 30 dB | 36.33 | 36.03 | 36.36 | array extracted |
| alias1 | at least 30 dB | 35.4 | 35.54 | 35.42 | array extracted |
| line_reset | at most 0.1 LSB | 3.173e-05 | 0.0007297 | 0.0001586 | array extracted |
| startup | at most 1 LSB | 0.01273 | 0.01171 | 0.01383 | array extracted |
| logic_startup | at most 0 | 0 | - | - | RTL in Icarus |
| sample_settle | at most 0.1 LSB | 1.6e-05 | 0.08032 | 0.000192 | schematic |
| dac_settle | at most 0.25 LSB | 0.0002525 | 0.04057 | 0.002574 | schematic |
| tap_spread | at most 1 % | 0.6405 | 0.6041 | 0.6729 | array extracted |
| bank_dynamic | at most 0.2 % | 0.004631 | 0.05026 | 0.001032 | array extracted |
| lsb_weight | at most 1.25 % | 0.674 | 0.1763 | 0.3741 | array extracted |
| model_held_gap | at most 0.1 LSB | 0.08042 | 0.05031 | 0.1652 | model and array extracted |
| sndr_tt | at least 36 dB | 38.62 | - | - | model |
| alias_edges | at least 30 dB | 35.74 | 35.68 | 35.72 | model |
<!-- end of results table -->

Against the clean-clone run of c461b71, the bridge is now a MIM beside a finger capacitor,
groups under four units are driven as four, every whole-circuit bench reads the held ratio at
its own corner (0.627, 0.642 and 0.606 at tt, ss_cold and ff_hot, against 0.627 at every
corner before), the start-up clear is set by RST_N itself, the comparator decks run at the
node's common mode, and the model takes the taps deck's own share capacitance and each slot's
sampling response. In this run against that one, the LSB section's weight in the dynamic
bench (array extracted) moved from 0.970, 1.021 and 0.937 to 1.006, 1.001 and 1.003 (row
lsb_weight), the model's SNDR from 37.22, 38.52 and 35.80 dB to 38.62, 38.38 and 38.50 dB, and
gain (array extracted) from 0.20, -0.26 and 1.37 % to 0.44, -0.26 and 2.15 %. `make trim` on the new circuit found code 4 again for no mismatch and seeds 1 and 2.

The controller's logic bench checks the schedule at every edge and 1165 codes against its own
reference of the SAR, FORCE mode included, with no failure, its three start-up cases find no
failure, and its reset test finds no unknown output in 1028 checks over four releases (Icarus
on the RTL). Through the kit's stock ORFS flow
(flow/, sg13g2_stdcell, 55 % utilisation) it routes with no violation on a die of 156.25 x
156.25 um, with 648 cells and 9834 um2 of cell area apart from fill and tap cells. With the 5 %
derates its setup slack is +0.109 ns at the slow corner and +0.909 ns at the fast corner, and
its hold slack +0.433 and +0.179 ns, with no slew, capacitance or fanout violation. OpenSTA's
power estimate at its default activity is 1010 uW at the slow corner and 1540 uW at the fast one,
more than ten times the analog power.

The alias rows hold the alias against the ideal passband times each bank's own gain at the held
node, read from a third run at a DC level (0.622 at tt, 0.640 at ss_cold and 0.602 at ff_hot
for bank A), because the held node carries only about 0.62 of the ideal value.
The model rows come from the model (camshare/model.py, doc/model.md) on the block runs of the
model bench, and model_gap from the tones bench's own block runs, in the same run. The model
reads 24.56 to 24.57 dB for row 1 at every corner. The dynamic bench runs the model beside the
transistors on its own 16 outputs: the held charge at the comparator node agrees within 0.080
and 0.050 LSB rms at tt and ss_cold, but the model holds 0.5 % more at ff_hot (0.165 LSB), a
remainder not yet traced to a block run, so model_held_gap stands in signoff/pending. On those
outputs the transistors' codes give an SNDR of 40.36, 42.27 and 41.37 dB and the model's 41.31,
42.27 and 41.37 dB, one output of 16 converting differently at tt.

The bank row at ss_cold over trim codes 4 to 8, seeds 1 and 2: 0.064 and 0.043 LSB at code 4,
0.223 and 0.202 at code 5, 0.349 and 0.337 at code 6, 0.472 and 0.460 at code 7, 0.618 and 0.605
at code 8 (codes 4 and 8 from the run above, codes 5 to 7 from `signoff sim
signoff/camshare.toml bank --corner ss_cold` on the circuit of e4b7fc6 in scratch copies whose
design/trim_codes.txt held that code).

The four planted faults fail their rows as they must: precharge_to_vcm (line B's precharge to
VCM instead of VREFP) fails line_reset, tap_pmos_phase fails sample_settle, and tap_enable_late
(one tap enable decoded a slot late in the RTL) fails logic_bench. driver_ref_unscaled (the
bottom driver's VREFP switches at one unit's width for every group) is aimed at the model's
sndr_tt row, the SNDR at typical alone: the DAC settling bench reads 5.5 LSB at ss_cold with
it, and the model's SNDR reads 31.0 dB at tt and 24.9 dB at ss_cold (`signoff sim` of model on
a patched scratch copy of an earlier commit). Its patch was made again on the bottom driver as
it now stands, where groups under four units take the switches of four.

The controller's loads, from `signoff sim signoff/camshare.toml ctrl_edges` at each corner on
commit 88b47df (schematic; ctrl_edges is not a row, so `signoff run` does not run it): a kit
sg13g2_buf_1 into a switch driver's input gives 10 to 90 % edges of 97/72 ps (rise/fall) at
tt, 137/106 ps at ss_cold and 72/60 ps at ff_hot, with 100, 145 and 74 ps of delay. The
fixture's bridges take these edges. The input capacitances of the table under Pins and reset
are the same runs: switch driver 4.48, 4.26 and 4.70 fF, tap enable 1.15, 1.08 and 1.23 fF,
8-unit bottom driver 6.74, 6.37 and 7.09 fF at tt, ss_cold and ff_hot.

The drawn array, from `signoff run signoff/cdac_array.toml` in the same run (extracted): zero
DRC errors, LVS matched, 244.7 x 95.2 um for both sides, 0.044 fF of top-plate spread between
the 32 units of a side, no coupling between bank A and bank B top plates in the extraction,
and finger capacitors within 2.3 % of the track part of c_u. Each unit's top plate carries
5.35 fF of track and fringe, which the stretch row top_parasitic (1.5 fF) prints as missed.
The bridge's own finger capacitor sits beside its MIM in the centre block. In an extraction of
the array before that finger was drawn, the groups of 8, 4 and 2 of the two banks differ by -0.07, -0.03 and
+0.02 fF in what the comparator side couples to their bottoms, and each bank's tops couple
3.37 fF to the other bank's bottoms (read from build/extracted/cdac_array.spice). The crossings of the ranges are in
doc/crossings.md.

## Sign-off

camshare needs the `signoff` command, which is installed on the design machines and is the
project's sign-off. `make test` runs it whole on every configuration in signoff/. Only a run
whose last line reads SIGNOFF PASS is signed off. Until then signoff/pending lists every row
that is not met and every part of the specification that is not built, each with its reason,
and CI prints that list.

It also needs ngspice 45 with XSPICE and its Icarus shim (ivlng.so), Icarus Verilog 13, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and gdstk, KLayout, Magic and netgen
(which signoff runs on the drawn array), and OpenROAD, Yosys with read_slang and
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) for the flow bench.
`make datasheet` needs matplotlib as well; CI does not run it.

## Use

    make sim      # the whole converter at typical on a 312.5 kHz sine, codes beside the ideal ones
    make test     # unit tests, controller tests, then signoff run on every configuration
    make trim     # bank-B trim code of every mismatch seed at typical, into design/trim_codes.txt
    make layout   # the capacitor array's GDS (build/layout) and doc/cdac_array.png
    make trim-weights  # what each trim code adds to its line on the extracted array, MIMs for equal steps
    make crossings  # each block's shortest bench at the crossings of the ranges (build/crossings)
    make flow     # the controller through the kit's stock ORFS flow and its timing (build/flow)
    make datasheet RUN_LABEL="..."  # doc/results.md, the datasheet's plots and the results tables
                  # of this file and the datasheet, from the last signoff run in build/signoff/camshare

The checkout must lie under a path without capitals: ngspice lowercases the netlist, the
controller's path for d_cosim among it, so `make` stops otherwise. `make` builds the controller for d_cosim, and `make tables` remakes the gm/ID, switch and
delay tables (build/tables) and doc/sizing_tables.png. With the extracted array a whole-circuit
frame of 200 ns costs about 90 s on one thread when eight ngspice processes share the 8 cores
(tones at ss_cold, four 7-frame decks, in 11 minutes under `signoff sim`). `signoff run` starts
every bench at once, about 28 ngspice processes on the 8 cores, so in the clean-clone run of
commit 86aa143 tones took 28 to 40 minutes a corner, bank 18 to 26, step 15 to 23 and the rest
less, and the whole `make test` 3953 s (doc/failures.md).

The trim codes come from `make trim` (camshare/trim.py), which `make test` never runs. For each
seed of the bank row it holds the DAC near +-90 % of full scale as the bank bench does,
binary-searches TRIM[3:0] from code 8 on the difference of the two banks' residues, tries the
neighbours of the code found, and keeps the best code run. It writes the tt header that signoff
writes for that seed, so each code belongs to signoff's draw, and doc/mismatch_seeds.md shows
that a seed draws the same mismatch at every corner. The two seeds run side by side on four
ngspice processes in 20 to 40 minutes (21 minutes for the map committed now, searched after the controller's output window moved, beside two tones runs). Run it again whenever the array, the lines or the
switches change, and commit design/trim_codes.txt with them.

## Documents

- doc/datasheet.md: the datasheet, for a designer who integrates camshare
- doc/results.md: every row at every corner and every figure that the command benches print,
  generated by `make datasheet` from the run that the file names
- doc/filter_response.png, doc/output_spectrum.png: the datasheet's plots, generated with it
- doc/design_review.rst: the review of the plan, with the test that covers each finding
- doc/failures.md: design failures met so far, with their causes and fixes
- doc/model.md: the model's equations and the block run behind each parameter
- doc/mismatch_seeds.md: the check that a mismatch seed draws the same at every corner
- doc/crossings.md: the blocks at the crossings of the specification's ranges
- doc/cdac_array.png: the drawn capacitor array
- signoff/pending: what is open
