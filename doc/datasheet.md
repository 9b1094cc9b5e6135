# camshare datasheet

camshare is a 7-bit differential SAR ADC hard macro on IHP SG13G2 for the baseband of a
2.4 GHz IEEE 802.15.4 receiver. It samples its input at 80 MS/s and gives one code every
200 ns (5 MS/s). Its capacitor DAC is also the receiver's anti-alias filter, so the radio needs
no active filter ahead of it. It runs from one supply of 1.08 to 1.32 V, from -20 to 85 C,
with references and a common mode from outside.

## How the filter works

Each side (p and n) has two banks of 16 unit capacitors. While bank A samples, one unit per
CLK period, bank B shares its 16 samples with a history capacitor and is converted, and every
frame of 16 periods the banks swap. The share adds the samples with weight 1/24 each and keeps
a third of the previous output, so the codes follow

    y(n) = [x(16n-1) + ... + x(16n-16)]/24 + y(n-1)/3

    H(f) = (1/24) sum_{m=1..16} exp(-j 2 pi f m T) / (1 - (1/3) exp(-j 2 pi f 16 T)),  T = 12.5 ns

The response is 1 at DC and has a notch at every multiple of 5 MHz up to 75 MHz. A tone
within 78 kHz of one of these multiples folds to within 78 kHz of DC at the output, and the
notch holds it at least 35.9 dB below the passband in the ideal equation. Tones near 80 MHz
fold to DC without rejection, so the mixer's RC pole must take them. The passband droops
(-0.5 dB at 312.5 kHz, -3.7 dB at 1 MHz, -9.9 dB at 2.5 MHz in the ideal equation), which the
receiver's digital filter can correct.

![Filter response](filter_response.png)

The plot shows the ideal equation, the model without mismatch at tt on the block runs of the
run named under Results, and the three transistor figures of that run (extracted array): the
5.3125 MHz tone of the reject row against 312.5 kHz, and the k = 1 and k = 15 aliases against
the passband. The model's points are the held charge of each input tone at its output
frequency, over the 78.125 kHz tone's, set to the ideal's level at 78.125 kHz. The plot and
doc/results.md are made by `make datasheet RUN_LABEL=...` (camshare/datasheet.py) from that
run's folder.

The conversion is a VCM-based SAR. After the share, the bank's line joins the comparator node,
the first comparison is free (b6), the bank's groups of 8, 4 and 2 units give b5 to b3, and a
shared LSB section behind a bridge capacitor gives b2 to b0. Full scale is 1.6 V peak to peak
differential from VREFP - VREFN = 0.8 V, and DOUT is offset binary, floor(y / 12.5 mV) + 64
clipped to 0 to 127, so a zero input sits at the step from code 63 to 64.

![Output spectrum](output_spectrum.png)

The spectrum is the model's at tt without mismatch, with kT/C and comparator noise, on a
1.00098 MHz tone at -1 dBFS at the input, over 1024 outputs. The tone sits 3.7 dB below the
input's level because of the filter's droop. The largest spur, at 1.997 MHz, is the third
harmonic folded about 2.5 MHz, about 46 dB below the tone; it comes from the compression of
the share, where the sampling switches' charge depends on the level (doc/model.md).

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | switch drivers, clock buffer, tap gates, comparator and controller |
| VINP, VINN | input | VCM +- 0.4 V | switched capacitance, below |
| VREFP, VREFN | input | 1.0 V, 0.2 V | bottom-plate DAC and line precharge (VREFP); currents under Power |
| VCM | input | 0.6 V | bottoms during sampling and sharing, line and node resets |
| CLK | input | 80 MHz, 50 % duty | the clock buffer's first inverter (3 um NMOS, 6 um PMOS), below |
| RST_N | input | CMOS | one sg13g2_buf_1 input in the controller, 2.1 to 2.4 fF (slow to fast Liberty) and its wire |
| TRIM[3:0] | input | static | bank B's trim code; each bit drives one trim switch on each side |
| FORCE_MODE, FCODE[6:0] | input | static during a conversion | test mode; one sg13g2_buf_1 each, as RST_N. FCODE[0] is not used, because b0 is the comparator's own decision |
| DOUT[6:0] | output | CMOS | code, offset binary; sg13g2_buf_1, timed into 30 fF |
| DVALID | output | CMOS | high for one CLK period when DOUT changes; sg13g2_buf_1 |
| DBANK | output | CMOS | 0 for a code of bank A, 1 for bank B; sg13g2_buf_1 |

The analog inputs see switched capacitance. At R0 of each frame the sampling bank's line,
which its reset left at VCM, joins the input, about 0.37 pF per side with the line's trim
capacitors and switches. From R_k to F_(k+1) one unit of 34 fF, also reset to VCM, joins the
line. On average each side therefore draws (80 MHz x 34 fF + 5 MHz x 0.37 pF)(V_IN - VCM),
a conductance of about 4.6 uS (220 kohm to VCM), and each unit's step on the line must settle
within the 6.25 ns CLK-high half. The capacitances are the model's at tt, from the caps_tops
and caps_share runs of the model bench in the run under Results. CLK drives only the clock
buffer's first inverter: the tones bench's CLK source delivers 0.59, 0.50 and 0.65 uW at tt,
ss_cold and ff_hot, about 5 fF switched at 80 MHz.

The benches drive each input through 500 ohm, the references and VCM through 20 ohm each, and
CLK through 50 ohm with 100 ps edges. The sampling row (sample_settle) holds with that source,
so a driver of VINP and VINN should not be weaker than 500 ohm per side. The output drivers are
the cells that the OpenROAD flow placed at the controller's ports (flow/report.tcl writes them
to pins.rpt in the flow bench's folder).

## Timing

The clock buffer delays CLK by 103 and 111 ps (rising and falling edges) at tt, 145 and 159 ps
at ss_cold and 81 and 84 ps at ff_hot to the buffered clock that the tap gates, the comparator
and the controller use (`signoff sim signoff/camshare.toml clock` at the three corners on the
circuit of commit aabacb4, schematic). The controller's timing below is to the buffered clock.

| Parameter | Value |
|---|---|
| CLK frequency | 80 MHz (12.5 ns); one frame is 16 periods, 200 ns |
| CLK duty cycle | 50 %; the CLK-high half is the sampling window of each unit |
| DOUT, DBANK, DVALID change after the buffered CLK falls | 0.40 ns at the earliest (fast corner) to 1.08 ns at the latest (slow corner), routed controller |
| DVALID high | from the falling edge F11 of a conversion frame to F12 |
| Latency | the code of frame n appears at F11 of frame n, 137.5 ns after its last sample ends at F0 |
| First code after RST_N rises | in frame 1; DVALID first rises at the 29th falling CLK edge after release, 350 ns after the first |

The output times are the flow bench's (converter_slow.rpt and converter_fast.rpt in its folder,
run under Results, on the routed controller with its extracted wiring). A user samples DOUT and
DBANK on the rising CLK edge while DVALID is high (R11), which leaves
more than 4 ns of setup after the outputs settle. They hold until F11 of the next frame.

### Frame schedule

A frame has 16 slots. Slot k begins at the falling CLK edge F_k, and R_k is the rising edge in
its middle. In its sampling frame, bank X's input switch closes at R0 and unit k samples from
R_k to F_(k+1). In its conversion frame:

| Edge | Bank X in its conversion frame |
|---|---|
| R0 | input switch opens; unit 15 was sampled at F0 |
| F1, R1 | line precharge to VREFP closes, then opens |
| F2 | all 16 units and the history join the line (share) |
| R3 | history opens; comparator and LSB node resets open |
| F4 | line joins the comparator node |
| R4 | b6 strobe |
| F5 to R10 | b5 to b0: DAC step on F, strobe on R |
| F11 | code registered, DVALID |
| F12 | line leaves the comparator node; bottoms back to VCM |
| R12 | line reset to VCM and node resets close |
| F15, R15 | line reset opens, then the units leave the line |

Bank A converts in odd frames and bank B in even frames. In test mode (FORCE_MODE high at F5)
the DAC goes to FCODE[6:1] at F5 and holds, and every later decision compares the held charge
with that code, so DOUT[5:0] each give the sign of the same residue.

## Start-up and reset

RST_N is asynchronous and its release is synchronized to CLK. While RST_N is low, with CLK
running or stopped, the logic is held in reset and the start-up clear ties the history, both
banks' lines and units and the comparator and LSB nodes to VCM. The clear ends at the second
falling CLK edge after RST_N rises, which is F0 of frame 0, so every reset, however short,
ends with at least one whole period of clear on a running clock. Bank A samples in frame 0 and
DVALID first rises in frame 1, 28 to 29 CLK periods after the release.
The startup row holds the first two codes within 1 LSB after a 16-period reset from a history
left at +0.7 V.

camshare has no feedback amplifier and no self-biased block: the comparator is a clocked
StrongARM latch, the references and common mode come from outside, and every other block is a
switch, a driver or a capacitor. No loop-stability or bias start-up row applies.

## Trim

A difference between the two banks' line capacitances gives the two banks different gains.
Since the banks take turns, the codes then carry an image of each input tone at 2.5 MHz minus
its output frequency. Line B has a 4-bit
binary trim capacitor (TRIM[3:0]); line A carries the same capacitors tied at code 4. One step
moves bank B's level at 90 % of full scale by about 0.13 LSB.

A die's code is found with a DC input near +90 % and near -90 % of full scale (+-0.72 V
differential). With FORCE_MODE high and FCODE at 120 and at 6, DOUT[0] of each code tells on
which side of that DAC level the bank's held charge lies, and DBANK tells which bank made it.
Stepping the DC input finely and averaging DOUT[0] over many frames gives each bank's input
level at its threshold. A binary search over TRIM from code 8 then keeps the code with the
smallest difference between the banks at both levels. `make trim` (camshare/trim.py) runs the
same search on transistors at tt, reading the residues at the comparator node directly, and
writes the code of each simulated die (mismatch seed) to design/trim_codes.txt; every bench
holds the code of its seed. On the drawn array every seed run so far gives code 4.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 8c738e4, which
runs `signoff run signoff/camshare.toml` at tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow
devices and worst-case passives) and ff_hot (1.32 V, 85 C, fast devices and best-case
passives). Array extracted means the transistors with the drawn capacitor array's extraction
and the other blocks' schematics; model means the converter's model on the block runs that the
same bench made at that corner. doc/results.md gives what each row measures and every figure
that the command benches print.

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

The specification's rows are reject, iir, bank, alias, sndr and power, with model_gap, convert
and convert_tt, and the logic and flow rows; the others are the project's own. None of the
specification's rows is missed. The model's SNDR is 38.62, 38.38 and 38.50 dB worst of 200
mismatch seeds at tt, ss_cold and ff_hot, so the 38 dB stretch is met too. The LSB section
steps 1.006, 1.001 and 1.003 of its weight against the group of 8 in the dynamic bench (bank A),
inside the 1.25 % that row lsb_weight allows, which is 0.1 LSB at each b3 transition. One
project row is open: model_held_gap, the model's held charge against the transistors' on the
dynamic bench's outputs, reads 0.165 LSB at ff_hot against 0.1, because the model holds 0.5 %
more there, a remainder not yet traced to a block run. On those 16 outputs the transistors'
codes give 40.36, 42.27 and 41.37 dB without noise and the model's 41.31, 42.27 and 41.37 dB
(ideal quantizer 40.16 dB), too short a record to judge row 5. No bench yet prints the p and n
lines' capacitances apart.

## Power

The analog power is what the VDD, VREFP, VREFN and VCM sources deliver over the tones bench's
heaviest frame, with the switch drivers, the clock buffer, the tap gates and the comparator on
VDD (array extracted, the run under Results). A negative figure is power that the pin returns
to its source: VREFN and VCM take up the charge that the precharge to VREFP and the DAC bring.

| Supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD | 59.19 uW | 46.47 uW | 78.80 uW |
| VREFP | 4.94 uW | 5.14 uW | 4.68 uW |
| VREFN | -0.62 uW | -0.65 uW | -0.62 uW |
| VCM | -1.12 uW | -1.18 uW | -1.00 uW |
| Analog total (the power row) | 62.39 uW | 49.78 uW | 81.86 uW |

The controller is apart from these. The flow bench's estimate from OpenSTA in the run under
Results, on the routed controller with its extracted wiring and its default
activity of 0.1 toggles a cycle on the data inputs and the clock at 80 MHz, is 1010 uW at the
slow corner (1.08 V, 125 C) and 1540 uW at the fast corner (1.32 V, -40 C), more than ten
times the analog power. In the clean-clone run of c461b71 (600 cells) about 60 % of it was
the flops' internal power, which their clock pins set, and a third the clock tree. It is an estimate from the Liberty views, not a simulation.

## Area

The capacitor array is drawn for both sides in 244.7 x 95.2 um (layout/cdac_array.py; DRC and
LVS in `signoff run signoff/cdac_array.toml`). The controller, through the kit's stock ORFS
flow, fits a die of 156.25 x 156.25 um at 55 % utilisation, with 648 cells and 9834 um2 of
cell area apart from fill and tap cells (the flow bench in the run under Results). The switches, drivers, comparator and clock buffer are
schematics with estimated wire loads, so the macro's total area is not known yet.

![Drawn capacitor array](cdac_array.png)
