# Design failures

Each entry is a failure met while building camshare, with its cause and the fix. Open misses
of the specification are listed in signoff/pending as well.

## Whole circuit and benches

**Operating point singular, every node NaN.** The first whole-circuit transient stopped at
time zero with "timestep too small" after gmin and source stepping had failed. Unit top
plates, bank lines, the history node and the comparator node have no DC path when their
switches are off, and the PSP models carry no off-state leakage to give them one. Cause found
by removing one block at a time: the circuit solved without the tap gates or without the
array. Fix: `rshunt=1e11` in the fixture's options (100 Gohm to ground on every node). It
drains a held unit by under 20 uV of its differential voltage in the 230 ns that the unit
holds.

**Controller outputs stuck at zero.** The co-simulated flops never left their unknown state,
so no switch moved. RST_N was held low from time zero, and the flops reset only on its
falling edge, which never came. Fix: the fixture's reset starts high, falls at 1 ns and is
released at 9.5 ns.

**ngspice hung at the first SAR step.** With the reset fixed, every whole-circuit run and the
controller smoke test stopped advancing at F5 of frame 1 with one core busy. A debugger on the
stuck process showed ngspice spinning inside the Icarus shim's step function. The shim reads
one 32-bit word a port, so a change above bit 31 of the 71-bit output port was never cleared
and the loop never ended. Fix: the d_cosim view of the controller puts its outputs on three
ports of at most 32 bits, highest first. ngspice still sees one output vector.

**A node named vcm was lost.** Inside camshare_analog a node called vcm, the name of the
corner's common-mode parameter, was replaced by the parameter's value on the array's
instance line, so the fixed units floated. Fix: the node is called cm inside the analog top
and vcm_plate inside the array.

**Parameter lines and .ic.** A `$` comment at the end of a `.param` line was read as part of
the line, and `.ic` does not evaluate braces. Fix: comments on their own lines, and the
benches write .ic values as numbers.

**Smoke test passed with no code.** The controller smoke test computed its code in a `let`
line with `>`, which ngspice reads as an output redirection. The code came out empty and the
check did not fail. Fix: comparisons spelled `gt` and `ge`.

**Both-sign check on the alias tone.** The tones bench first required both values of b6 on
each tone. The 5.3125 MHz tone reaches the quantizer 24 dB down, a few LSB around mid code,
where an offset of a few LSB alone keeps b6 constant. Fix: the check applies to the passband
tone, whose eight outputs run from the positive to the negative peak.

**IIR coefficient high.** The first step run at typical read a = 0.343. The history
compensation part had been sized from the estimated line parasitic (45 fF), which gave 28 fF.
Fix: the part was cut to 3.47 um (about 19 fF), and the step bench then read 0.3336.

**Switches at ss_cold.** At ss_cold (1.08 V, -20 C) the first cut read a = 0.432, a gain
error of -11.5 %, a code error of 6 LSB and a bank difference of 0.79 LSB. The sampling bench
showed 3.3 LSB of error before the sample ends and the DAC settling bench 4.0 LSB at the strobe.
Cause: near VCM neither device of a transmission gate has more than about 0.05 V of overdrive at
this corner. The gate reads 55 kohm um at 0.6 V and 120 kohm um at 0.55 V (build/tables/ron.csv),
and S_k was at minimum width (0.15 um) to keep c_u small. The worst sampling case is a level that
ends near 0.55 V on one side (the 0.03 V step of the sampling bench), not the full-scale step.
Fix, first attempt: S_k at 2 um a device, with line-side DAC capacitors of 4.3 fF a unit that
give every switched unit back the c_u that it samples with, so the gain stays near zero. The
line switches were widened (IN_X 12 um, line reset 8 um, history 6 um, select 8 um a device)
and the history compensation grew to 124 fF for the larger line parasitic. With these the
sampling bench reads 0.089 LSB and the DAC settling bench 0.019 LSB at ss_cold, and the step
bench 0.3326 at typical. The whole-circuit rows at each corner are in the README.

**Charge of a wide S_k.** At 2 um a device S_k leaves 3.5 % to 7.8 % of the sampled voltage
on its unit when it opens (sampling bench, held error after the edge), more near mid scale
than at full scale. Slower S_k gate edges made it worse (0.3 and 0.15 um drivers: 4.3 % and
4.5 % at full scale against 3.5 %), so the drivers stay at 0.8 and 1 um. The linear part is a
gain, which the line-side DAC capacitors take up. The rest is a compression of about 1 LSB at
full scale, which the convert row sees.

**Tap weights by group.** The first taps bench at ss_cold read a tap-weight spread of 2.2 %,
with the units of each bottom-plate group alike and the fixed units highest. When S_k opens,
its charge moves the bottom node of the unit's group by an amount set by the group's
capacitance, and c_u keeps 14 % of that bounce in the held value. Fix: the VCM switch of every
group and of the fixed units at 32 um a device, which read 0.40 % at ss_cold (6 um 2.2 %,
16 um 1.3 %, 24 um 0.78 %). Without the line-side DAC capacitors the spread at 6 um was 1.25 %.

**The slowest sampling level was not in the bench.** With S_k at 2 um the sampling bench read
0.089 LSB at ss_cold, and 0.097 LSB once the 4.1 fF track was added, on its own four levels.
A level that ends at 0.55 V on one side (0.65 and 0.55 V) read 0.187 LSB, because the gate
is weakest there. Fix: that level replaced the 0.1 V one in the bench, and S_k went to 2.5 um
and IN_X to 16 um, which read 0.079 LSB on it (3 um alone 0.056 LSB, 2.5 um alone 0.096 LSB).

**Gain at ff_hot.** With the line-side DAC capacitors at 4.3 fF a unit, tones read a gain
error of +1.9 % at tt, +1.6 % at ss_cold and +4.1 % at ff_hot, above the project's +3 %. At
ff_hot the unit is smallest (cap bcs) and S_k's channel charge largest, and neither follows
the MIM of the compensation. Fix: 4.7 fF a unit, which read -0.26 %, +0.20 % and +1.37 %, and
5.8 fF once S_k went to 2.5 um (-0.14 %, +0.20 %, +1.77 %).

**Tracks of the drawn array.** The first drawn array gave each unit 4.4 fF of track and
fringe, where the schematic had 0.25 fF, and 1.3 fF of coupling between tracks of bank A and
bank B in a shared channel. Fix: one bank's tracks to a channel between grounded shields
(4.07 fF, no A-to-B coupling in the extraction), metal finger capacitors from each line to its
groups that carry the track part of c_u, and the schematic's estimates raised to match.

**Trim code stepped backwards.** The first `make trim` found that each trim switch that is on
adds about 4 fF of its own to line B, so codes 7 and 9 read alike and the smallest step was
0.25 LSB. Fix: each bit's switch scales with its capacitor.

**Repeated time stamps.** A tones run at tt stopped with "time does not increase". ngspice's
wrdata prints time to nine digits, and three points 10 fs apart came out equal. Fix: the
reader keeps the last point of each equal run and still fails on time that goes back.

**Stale fault patch.** The clean-clone run of commit a016b22 ended SIGNOFF FAIL on one item:
the planted S_k fault no longer applied, because S_k had gone from 2 to 2.5 um after the patch
was written. Fix: the patch was written again against the current tap gate. On a patched copy
the sampling bench reads 23.4 LSB at tt against 0.00002 LSB, so the row catches it.

**Same-bank tops coupled in the drawn array.** The first run of the taps bench on the
extracted array (signoff sim, taps, tt) read a tap-weight spread of 2.89 % against 0.23 % on the
schematic, in two clusters of eight units. Cause: the two units of a column (one bank) had
their tracks 2.3 um apart in one channel and their TopMetal1 plates 1.8 um apart across the row
gap, about 1 fF from top to top. A top coupled to a later unit's top keeps none of that unit's
charge, so the unit sampled later of the pair gains the coupling in its tap weight. Fix: a
Metal4 shield on vss between the two tracks (0.97 to 0.58 fF), and rows 4.7 um apart with a
TopMetal1 strap on vss in every gap next to a bank row (to 0.20 fF, which also took off the 0.37 fF
from the inner rows' tops to the history and LSB nodes). The spread then read 0.67 %, 0.74 % and
0.66 % at tt, ss_cold and ff_hot. What is left is where a unit's Metal5 island crosses the other
track of its channel; a 1.1 um shield took it only to 0.19 fF, and making the outer track start
past the inner island took it to 0.16 fF but left the outer units 0.2 fF lighter, so neither was
kept. Crossing on TopMetal1 would remove it. The finger capacitors follow the new track part,
5.30 fF a unit (UNIT_TRACK_FF), and the array grew from 69.7 to 89.0 um in height. The first
drawing with the straps failed the kit's DRC on TM1.b (36 places): the vertical TopMetal1
shields of the channels ended 0.53 um short of the new gap strap. Fix: they run on into it.
Before UNIT_TRACK_FF was raised, finger_ratio read 0.77 (the fingers were still sized to 4.07 fF).

**Signal lanes beside bottom lanes.** The extraction of the shielded array gave the LSB node
10.4 fF to the comparator node, 9.9 fF to bank B's 2-unit bottoms and 18.5 fF to its own 4-unit
group, and the history node 12.7 fF to bank B's 8-unit bottoms: their Metal3 lanes ran next to
each other, 0.3 um apart, across the array. A bottom lane swings with its bank's code, and the
LSB-node couplings alone moved the LSB section's weights by 4 to 19 %. Fix: a vss lane on each
side of every history, comparator and LSB lane, and vss on the history row's lane next to the
band above it. The couplings fell to 1.5, 0.8, 3.1 and 0.5 fF (signoff extract, cdac_array).

**IIR coefficient and bridge on the extracted array.** The step bench on the extracted array
read a = 0.355, 0.366 and 0.344 at tt, ss_cold and ff_hot (the upper limit is 0.353): the
history node carried about 60 fF of wiring and, after the shield lanes, 58 fF, where the
schematic had estimated 5 fF. Fix: the history compensation from 211 to 175.6 fF, after which
step read 0.333, 0.342 and 0.322. The shield lanes also gave the LSB node 62 fF of its own
against the 5 fF in the bridge's formula, so the bridge went from 108.9 to 138.2 fF of MIM
(design/cdac_array.sp gives the formula and the extracted values).

**Gain on the extracted array.** With the line-side DAC capacitors at 5.8 fF a unit, as on
the schematic, tones on the extracted array read a gain of -2.21, -1.40 and -1.51 % at tt,
ss_cold and ff_hot (the project row asks -1 to +3 %). The first correction, to 3.2 fF a unit,
used a slope of 1.1 % per fF read from earlier changes that had moved other parts too, and
overshot to +6.10, +5.92 and +6.92 %. The slope from these two runs is about 3 % per fF, close
to 1/Cu. Fix: 4.8 fF a unit, which read +0.44, +1.88 and +1.77 %, with the bridge and the
history compensation set again for it.

**Trim range spent on the layout.** The first `make trim` on the extracted array found code 12
of 0 to 15 for both seeds at tt (0.29 and 0.30 LSB at code 8), where the schematic had found
9 and 10: the extraction leaves line B a few fF short of line A, which spent half of the
upper trim range before any mismatch. Fix: line A is tied to code 4 instead of 8, so the
banks are level near B's middle code.

**Trim steps backwards at 7 to 8 on the extracted array.** The `make trim` of commit 717bae9
read, for seed 1, A - B at +90 % less A - B at -90 % of +0.04, +0.24, -0.12 and -0.30 LSB at
codes 7, 8, 9 and 10: code 8 acted lighter than code 7. Cause, found in the extraction: the
trim nodes' lanes lay side by side next to the line's, about 60 um long, with 2.3 to 3.5 fF
between neighbouring trim nodes and 4.1 fF from bit 3's node to the line, and each trim node
carried 1.3 to 1.8 fF of its own load. design/tables/trim_weights.py, which solves that
capacitor network for what each code adds to the line, gives bits of 9.6, 13.5, 19.2 and
24.6 fF for MIMs of 2, 4, 8 and 16 fF, and steps of -3.1 fF at 7 to 8 and +3.2 fF at 9 to 10,
the ratio that make trim had read. Attempts: vss lanes between the trim lanes took the
couplings below 0.7 fF but gave each node 1.9 to 7.6 fF to vss, growing with its lane and
not with its bit (still backwards at 7 to 8); the trim caps moved to the outer end of the
odd row next to the ring, with short lanes, took that to 1.4 to 2.2 fF. Fix: short trim lanes
with an empty lane on each side (0.6 to 1.0 fF between them), and MIMs solved for equal steps
with the nodes' own loads in (2.1, 6.3, 13.7 and 29.8 fF): steps of 3.4 to 5.3 fF. make trim
at tt then read plus - minus of +0.57, +0.06, -0.18 and -0.42 LSB at codes 4, 6, 7 and 8 for
seed 1 (+0.66, +0.14, -0.09, -0.33 for seed 2), about -0.24 LSB a code with no step backwards.

**Interleaved bank lanes.** While the array was redrawn alike for both banks, one layout
put bank A's and bank B's bottom lanes side by side in each bank row. The extraction gave
72 fF between A's and B's groups of 8, so one bank's bottoms would be kicked by the other's
code. Fix: each bank's lanes stay together, one bank's below the islands and the other's
above, swapped between the array's halves (layout/cdac_array.py, row_lanes).

**Step estimator mixed the banks.** The clean-clone run of commit 717bae9 read iir = 0.314,
0.327 and 0.303 at tt, ss_cold and ff_hot, below the 0.313 limit at ff_hot, where the runs
before line A's trim moved from code 8 to 4 had read 0.330, 0.340 and 0.321. The step bench
took a as the ratio of successive changes of the held values of frames 1 to 4, which belong
to banks A, B, A and B, so a gain difference between the banks entered a (0.5 % moves it by
about 0.03). Fix: with each bank's FIR part free, y3 - y1 = a y2 and y4 - y2 = a (y3 - y1),
and the bench takes the mean of the two; signoff sim then read 0.331, 0.343 and 0.320.

**Line reset left at ss_cold.** The first line-reset bench (read 3.5 ns after R1) read
3.1e-6 LSB at tt, 5.2e-5 at ff_hot and 0.794 LSB at ss_cold, 8.45 % of a 0.05 V level on line
B, with the line reset to VCM through its transmission gate. Near VCM at 1.08 V and -20 C
neither device is on; a 24 um switch and every trim bit off did not close it. Fix: the line is
precharged to VREFP before it shares (F1 to R1) through a 4 um PMOS, which has its whole
overdrive there, and the history's common mode moves to about 0.75 V.

**Bank bottoms kicked by the precharge.** With the precharge in, line_reset at ss_cold still
read 0.37 % on the floating line. The precharge moves the line by up to 0.4 V, which the
finger capacitors carry to the bottoms of the bank, and their 32 um VCM switches took about
1.7 ns to bring them back, after the line had floated. Fix: VCM switches of 64 um and their
inverters widened (about 1 uV left; 96 um read the same).

**Clear released in the CLK-high half.** A start-up clear sampled on the rising edge alone,
released while CLK is high, held tap 0's units at VCM into R0, when tap 0 samples (design
review row 25). A reset of the fixture's 8 ns, which holds no rising edge, would also have
cleared. Fix: the clear is the AND of a rising-edge and a falling-edge flop, so it needs a
reset that holds both edges and ends at the first edge after the release. The rising-edge
version fails tests/rtl/schedule_tb.sv.

**Banks differ on a moving input.** The row bank_dynamic holds the two banks' gain
difference on a -1 dBFS tone at 0.9375 MHz to 0.2 %. Every figure below is from `signoff sim
signoff/camshare.toml dynamic` with the array extracted and the other blocks schematic, no
mismatch. Attempts:
- At trim code 8, the first dynamic runs read bank B's held value 0.96 % (tt) and 0.99 %
  (ss_cold) below bank A's, and -1.06 % at tt after the precharge and the drivers went in.
  `make trim` with no mismatch found code 6 (0.0061 LSB, 0.263 LSB at code 8), and the
  whole-circuit benches now hold the fused code of their seed: -0.48 % at tt.
- The held value is not what the codes see: the conversion divides the line's own
  capacitance back out, and line B at code 6 is heavier than line A at code 4 (the step
  bench reads a = 0.3288 for A's shares and 0.3256 for B's, and the comparator node's LSB
  step is 1.45 % smaller for B). The bench now refers each output to the code with its bank's
  own LSB step at the comparator node, as the bank bench does: +1.17 % at tt at code 6,
  +0.72 % at code 4 and +1.58 % at code 8 (about 0.22 % a code, as the static bank row's
  0.25 LSB over two codes at 57 LSB).
- The DAC's step changes by about 2 % from code to code, so a gain fitted to one bank's 8
  codes carries their pattern. The same decks read one frame later, each bank on the other's
  phases, gave -0.03 % at tt. The bench now gives each bank half of each phase set (decks 2
  and 3 start one output later), and reads +0.49 % at tt and +0.60 % at ss_cold (image
  -52.3 and -50.5 dBc), and +0.51 % at ff_hot in the clean-clone run of 88b47df; a pattern
  common to both banks that read 2.2 % before reads 0.025 % (tests/test_dynamic.py).

At that point the banks differed by about 0.5 % in the codes on a moving input, where the static
bank row at the same code read 0.018 LSB at +-90 % (0.03 %). A linear model of the alternating
shares (a scratch script, not kept in the project) predicted +0.51 % at DC as well, and the
same bench at -7 dBFS (a scratch copy, tt) read +0.55 %, so the difference was not a level
effect.

Cause, found with the comparator node read before every strobe (R5 to R10) in the records of
the dynamic bench at tt and ss_cold on the circuit of 5e45ce1: bank B's DAC was not a scaled
copy of bank A's. Per LSB and against its own group of 8, B's group of 2 stepped the node 2.1 %
more than A's did, and B's LSB section 0.3 % more. In the extraction, B's group of 2 took
0.77 fF from the comparator node (A's 0.03 fF) and 0.68 fF more than A's from its own units'
tops, and the LSB node took 0.76 fF from line B and 0.30 fF from line A: the odd row held the
bridge beside line B's cap of group 2 and the history compensation beside line A's, and in each
bank row bank B's bottom lanes ran under the units' top-plate islands. A's units in turn took
1.9 fF more than B's from the other bank's bottoms, charge that they sample and the DAC does not
cancel. The static row's trim nulled this mixture with line capacitance at code 120's DAC
pattern; a sine weighs the groups otherwise (the group of 8 most), so the mixture showed on
the tone. A SAR rebuilt from each bank's mean steps, converting its fitted held charge over a
whole cycle, read +0.50 % at tt and +0.58 % at ss_cold from those records, so the difference
was in the codes, while a fit to the 8 codes themselves moved between +1.17 % and +0.49 % with
the phases that the decks gave each bank, because on 8 outputs the DAC's pattern folds onto the
tone. The earlier note that the layout left line B "a few fF short" (trim range spent on the
layout) read the same mixture as a line difference.

Fix, in the layout: the history compensation is drawn as two halves on either side of the
bridge, so that both banks' line caps sit beside a history half; no bottom lane runs under the
islands, one bank's lanes sit below them and the other's above, swapped between the upper and
lower halves, every lane spans the same channels, and bank B's groups rise at the inner edge.
The extraction then gives B - A of -0.07, -0.03 and +0.02 fF for the groups of 8, 4 and 2,
0.29 fF from the LSB node to each line, and 3.37 fF from each bank's tops to the other bank's
bottoms. `make trim` found code 4 for no mismatch and both seeds, the code that line A is tied
to, so both lines and both IIR coefficients match. The bench now takes the rebuilt SAR's gain as the row's
figure, and prints the step-fit figure and the steps beside it. `signoff sim signoff/camshare.toml
dynamic` then read -0.011 % at tt, +0.079 % at ss_cold and -0.091 % at ff_hot (step fit
-0.012, +0.081 and -0.091 %; the banks' DAC patterns within 0.04 % of each other), and bank at
ss_cold 0.042 and 0.063 LSB for seeds 1 and 2; the clean-clone run of e4b7fc6 read the same.

**LSB section off its weight.** The same readings give the LSB section's step per LSB
against the bank's group of 8: 0.970 at tt, 1.007 at ss_cold and 0.937 at ff_hot for both banks
(0.964 at tt before the layout change above). Each b3 transition is then about 0.24, 0.06 and
0.50 LSB wide of its 8 LSB, against the plan's 0.1 LSB for the bridge weight error, and the
dynamic bench's 16 outputs at ff_hot read an SNDR of 37.2 dB against 40.2 dB from the ideal
quantizer (41.3 and 41.8 dB at tt and ss_cold). Three attempts:

1. The bridge of the first cut (131.9 fF of MIM) came from a formula that counted the bank
   unit's line-side DAC part but not its tops' coupling to their own bottoms (about 0.8 fF a
   unit), which is most of the 0.970 at tt.
2. The spread over corners is the cap corner moving the MIMs' area terms alone. A fit of the
   model's caps_convert readings at the three corners of c461b71 gave the bridge 3.6 fF that
   does not move and 130.1 fF that does, and the rest of the LSB node 72.3 and 192.9 fF. An
   all-MIM bridge centred at tt would read about 0.969, 1.000 and 1.027 (analysis on those
   readings, not built), so no MIM size alone can hold the weight.
3. A bridge of MIM and finger capacitor in the mixture of the terms it must match: 74.2 fF of
   MIM (7.04 um) and a 64 fF finger read 0.9905, 0.9907 and 0.9894 at tt, ss_cold and ff_hot in
   the model bench (caps_convert, array extracted), flat over corners but 1 % light, because
   the drawn finger and its wiring gave 66.4 fF against the 67.3 fF solved for. 7.09 um and a
   65 fF finger read 1.0004 at tt (design/cdac_array.sp gives the formula and the slopes).

On the transistors the weight at ss_cold then read 1.0014 and 1.0018 for banks A and B in the
dynamic bench, with the small groups' drivers sized as the next note gives.

**The group of 2 settled short at ss_cold.** The dynamic bench at ss_cold read the steps of
the groups of 2 (b3), and of 4, 2 and 1 in the LSB section, as 0.943, 1.043, 1.004 and 1.016 of
their weight in the clean-clone run of c461b71: b3 settled to about 88 % by its strobe and its
remainder landed in the next step. Cause: the bottom driver's reference switches scaled with
the group (0.8 um of PMOS for the group of 2), while the VCM switch on every group's bottoms
is the same size, so its junctions load a small group as much as a large one and the group of
2 settled with about 1.5 ns against 0.6 ns for the group of 8. Fix: groups under four units
take the reference switches and enables of a group of 4 (design/bottom_driver.sp). The steps
per LSB over the group of 8 then read 1.0005, 1.0027, 0.995, 1.000 and 1.009 for b4 to b0 at
ss_cold (`signoff sim` of dynamic on the working tree, array extracted).

**Start-up clear needed a running clock.** The clear was the AND of two flops without reset
that sampled RST_N, so it was unknown until CLK edges came under reset, never came if CLK
started after release or the reset held no edge, and DVALID still rose in frame 1. Fix: RST_N
sets the clear directly, two falling-edge flops release it, and it ends at the second falling
edge after release (F0).

**Every bench's history preset was cleared.** With the clear above, the fixture's own 2.3 ns
reset pulse clears too, so the history that tones, bank, step, alias1, alias15 and dynamic
preset with .ic was at VCM by F0 (a +0.7 V preset read 0.000 mV there, startup deck at tt with
the fixture's pulse, array extracted), and each frame would have kept a third of the preset's
error. Starting from the clear instead would add four to six frames to every deck. Fix: the
fixture holds the preset through the clear with a 1 ohm switch that opens 3 ns after F0; the
start-up bench leaves its preset to the clear. A 0.3 V preset then read within 0.15 mV from
the switch opening to R0 (scratch deck at tt).

**One held ratio for every corner.** The presets and the history's common mode took 0.627, read
at tt, at every corner. Fix: each whole-circuit bench reads the ratio at its own corner before
it starts. A ratio from the AC probes alone, bank A's unit tops over line A at its share, read
0.591 at tt with the probes at VCM and 0.599 at the common mode that gives, against 0.622 to
0.628 from the alias and dynamic benches' own held gains, because it leaves out what S_k gives
the shared node. So the ratio is the taps decks' share over the level, which has that charge in
it, times the share capacitance over the line's at the share; the capacitive reading only sets
the probes' common mode.

**CI over 90 minutes.** The clean-clone run of 8c738e4 took 5687 s on 8 cores, against 3584 s
for c461b71. The sign-off ran about eight bench corners at a time: tones (34 to 48 minutes),
bank (24 to 32) and step (17 to 23) first, then model, alias15 and alias1 (14 to 18), startup
(8 to 13) and last dynamic (17 to 20 minutes, from minute 67 to 88), with few runs beside it
at the end. Each bench took a few minutes more than in the run of c461b71: the held ratio's
decks took 1 to 4 minutes at the start of each of 24 whole-circuit runs, and dynamic now runs
the model's 14 block decks beside its own. Which share of the 35 extra minutes each of these
and the order of the benches make was not measured. Not fixed yet; reading the ratio once per
corner and sharing it between the benches is one remedy, not tried.

**Controller not loaded under a path with capitals.** A dynamic run in a scratch copy under
/tmp/expA stopped with "frame 2: DVALID is low where a code is due": ngspice lowercases the
netlist, the controller's path in d_cosim's sim_args too, so it looked for /tmp/expa, warned
of mismatched co-simulator port counts and ran the analog with no controller. The whole-circuit
command benches stop on DVALID, but a deck bench such as step has no such check. Fix: `make`
stops every target that needs the controller when the checkout's path has capitals, and
camshare/deck.py refuses such a path with its reason (tests/test_deck.py).

**CI over its 30-minute aim (open).** With the extracted array a clean-clone `.ci/run` takes
55 to 60 minutes on 8 cores (3502 s for the landing run of 0fd0db2). The whole-circuit
benches run about 230 frames over the three corners, bank 120 of them (two seeds, two codes,
two levels, five frames each). One bank deck at tt, timed alone with `rusage`: 16393 time
points and 620 s for five frames, 87 % of it in the device loads (about 900 PSP transistors,
3.3 Newton iterations a point). Attempts on the time step, each on that deck and on the step
bench at tt against a reference at trtol 1 and reltol 1e-4 (held gain 0.62984, iir 0.32879):
- trtol back at 7 (`set xtrtol=7`; ngspice cuts it to 1 for the d_cosim controller): 9236
  points, 359 s, but held gain 0.62718 (-0.42 %), and the tones bench's gain moved from +0.44 %
  to +0.20 % and its offset from -0.24 to -0.10 LSB. Not taken.
- trtol 7 with reltol 1e-4: held gain 0.62985, but 557 s, 10 % less than now. Not taken.
- trtol 3: 474 s, and the bank residues moved by 0.04 LSB. Not taken.
The present setting (trtol 1, reltol 1e-3) reads held gain 0.63002 (+0.03 %) and iir 0.32897.
Taken: the bank decks stop at B's read, F11 of frame 4, not at F0 of frame 5 (6 % of bank).
Not tried: shorter warm-up in tones with a preset history, which would leave the circuit's
gain error decaying into the measured frames (a^2 instead of a^4 of it), against a convert
row that reads 1 LSB of its 1 LSB.
Later, with the rows for alias at k = 1, start-up and the dynamic bank added (about 350
frames over the three corners), the c4a9ebb run took 3930 s, tones 60 minutes at ss_cold as
two 12-frame decks and bank 43. Taken: tones runs each tone as two 7-frame decks from a preset
history (two warm-up frames; convert read 1 LSB at every corner in the run below, with the
circuit changed as well, so the split's own effect on it was not measured apart), and bank
runs its two codes' four decks side by side.
The clean-clone runs of 88b47df and 86aa143 took 4256 s and 3953 s, below the 90 minutes.
Still open: `signoff run` starts every bench at once, about 28 ngspice processes on 8 cores,
so a bench's wall time is set by the whole load, and in the run of 86aa143 tones took 28 to 40
minutes a corner, bank 18 to 26 and step 15 to 23, over the 25 minutes aimed at for one bench.
Alone under `signoff sim`, tones at ss_cold takes 11 minutes and dynamic 8. The clean-clone run
of e4b7fc6, with the dynamic bench reading seven nodes a conversion (the same frames), took
4664 s: tones 31 to 45 minutes a corner, bank 20 to 30, step 17 to 25, and dynamic, which
started after 58 minutes, 13 to 16. That is below the 90 minutes but closer to them, and the
model's benches come next.

## Model and its benches

**The alias rows read about 4 dB high.** The alias benches held the transistors' held
magnitude against the ideal filter's, but the held node carries only 16 (Cu + c_u) /
(16 (Cu + c_u) + c) of the ideal value, about 0.62, because the line takes its share of every
sample. The codes do not see it, since the DAC converts the charge, but the held voltage
does. So alias1 read 39.47 dB at tt against the ideal 36.2 dB, and k = 15 read 40.40 dB against
35.9 dB, which looked like a systematic notch shift that nothing explained. Fix: each alias
bench runs a third deck at a DC level of the tone's amplitude, with the history preset near its
steady state, and reads each bank's own gain at the held node from frames 1 and 2 (0.622 and
0.624 at tt); the reference is the ideal passband times that gain. alias1 at tt now reads
35.38 dB (`signoff sim` of alias1 at tt on the working tree).

**The share of 16 units sampled at once was not the bank's share.** The first share deck let
all 16 units sample the level in one slot. At ss_cold it showed a dead zone of about 3 mV
near zero, and at tt it was flat within 0.02 %, while the transistors' own held values on
the 312.5 kHz tone fall by 1.8 % from 0.26 V to 0.67 V at tt. With all 16 units on the line at
once, the line drops by 60 % as the switches close and IN_X must recover it near VCM, where
it is weakest at ss_cold; one unit a slot moves the line by a few percent. Fix: the taps bench
runs on into the conversion frame (precharge, share, H_A open) and reads the line before F4,
so the share follows each unit's own slot. It reads 0.4208, 0.4310, 0.4342 and 0.4222 of the
level at -0.72, -0.3, 0.2 and 0.64 V at tt.

**A quarter-width comparator pair would not fail a model row.** The planned model fault cut
the StrongARM's input pair to a quarter of its width. The comparator's .noise estimate rose
from 610 to 972 uV at tt (the integration time grows from 52 to 78 ps, which narrows the noise
bandwidth), which costs the model's SNDR about 0.5 dB at tt, so no row would catch it. Taken
instead: the bottom driver's VREFP switches left at one unit's width for every group. The
DAC settling bench then reads 5.5 LSB at ss_cold (0.015 LSB drawn right), and the model's SNDR
row fails.

**AC probes killed by the OOM killer.** In the clean-clone run of 43b65ef, the tones bench at
ff_hot stopped because the kernel killed its caps_tops deck (ngspice at 3.7 GB, "approaching
max data size"). ngspice keeps every plot, and each AC analysis of the whole analog top keeps
all of its nodes, about 60 MB; the deck runs 65 analyses, and some 40 ngspice processes shared
the 23 GB. Fix: `destroy all` after each probe's figures are printed. The three AC decks now
peak at 156 MB and give the same capacitances to the last digit at tt.

**SNDR at ff_hot, first reading.** The model bench's SNDR falls below the specification's
36 dB at ff_hot. Analysis on the model's parameters at ff_hot, without mismatch: the LSB
section steps 0.933 of its weight against the group of 8, which leaves 36.5 dB with no noise
(39.0 dB with the weight set to 1), and the bank's level-dependent gain through the share
costs 0.7 dB more (37.3 dB with a linear share). The comparator's noise costs about 0.6 dB.
So the bridge, open as bridge_weight, sets this row. Not fixed yet; the row stays in
signoff/pending with its figure.

**Model held gain 1.1 % high.** The model took what each unit brings of its level as the taps
run's held level times bank A's share capacitance on the analog top. The taps bench's history
node is lighter, with no history wire and no H_B, so its line shares 1351.78 fF against
1366.53 fF, with 910.27 fF held on both (caps_taps against caps_share at tt), and every unit's
level came out 1.09 % high (1.12 % at ff_hot). The dynamic bench's model_held_gap read
0.326 LSB at tt. Fix: a caps_taps deck probes the taps bench's own line at its share, and the
model divides by that, less the line's residue. The row then read 0.080 LSB at tt.

**Model held charge 0.5 % high at ff_hot (open).** With the fix above model_held_gap still reads
0.165 LSB at ff_hot (dynamic bench on c60a4ec, array extracted, and the same in the clean-clone
run of 8c738e4, where tt and ss_cold read 0.080 and 0.050 LSB), the model's held amplitude
0.51 and 0.49 % over the transistors' for banks A and B. The line's held voltage agrees within
0.22 %, but the transistors' comparator node takes the line's charge 0.58 % more diluted than
caps_convert gives, and their group-of-8 step is 0.29 % below the model's; at tt the two are
0.38 and 0.50 % and nearly cancel. One candidate is the comparator's input capacitance while
it evaluates, which caps_convert probes static. Not traced yet; the row stays in
signoff/pending. This is the first attempt on this row.

**The small-signal response overstated the sampling low-pass.** The first AC run of each unit's
sampling path, at VCM, gave every slot 0.923 of the input at 40 MHz and 0.78 at 75 MHz at
ss_cold (0.9994 and 0.9975 at tt), which would lift k = 15 by 2 dB, where the alias15 bench at
ss_cold reads no such loss (36.04 dB against the model's 35.87 dB in the clean-clone run of
c461b71). At VCM the transmission gates are at their weakest, and a tone at -1 dBFS spends most
of its time away from there. Fix: the model takes each slot's response against the mean of the
16 at each frequency, which keeps the even and odd slots' difference that k = 8 shows, and
leaves the common part to the taps and alias decks.

**The tone decks' responses drifted with the slot.** A second try read each slot's response
from the taps deck run on a 40.078 MHz tone, a cosine and a sine. The phases read -11.2 degrees
at slot 0 and -13.6 at slot 14 at ss_cold, a ramp over the slots, with amplitudes above 1 on
some slots, and the model's k = 15 edge at ss_cold fell to 30.7 dB. Cause: each unit is read at
234 ns while the line goes on tracking the tone, and what its open S_k passes of that moving
line is common to all the units, not a slot's own response; one frequency cannot tell the two
apart. Dropped for the AC run above.

**ngspice's notes split the printed responses.** The AC deck printed each slot's response as it
went, and the operating point of the next slot printed "Starting dynamic gmin stepping" to
stderr into the same log, which cut 14 of 2560 lines. Fix: the deck saves four nodes per slot,
keeps every slot's plot, and prints all of them once the last analysis is done.

**Macro in the comparator deck timed out.** With the static macro left in for the common-mode
probes, the comparator bench at tt ran past its 10 minutes: its hundreds of transistors rode
through the long transients, and the operating point failed on floating unit tops. Fix: the
macro sits in `.if (probe == 1)` with rshunt, and `alterparam probe=0` with `reset` removes it
after the AC probes (benches/conversion_cm.sp).

**The comparator's noise fell at its working common mode.** At 0.72 V the input pair's gm/ID is
28 to 39 % lower than at 0.6 V, yet the noise estimate fell 6 to 14 %. The deck multiplies gm at
a held operating point by the integration time from the strobe edge, which fell 1.3 to 1.6 times
while the current rose 2 to 4 times. The usual form (noise power over 1/(gm/ID C dV)) predicts
+18 to +28 % instead; with that noise the model's worst-of-200 SNDR loses 0.16 dB at tt and
0.23 dB at ff_hot, so the pair was not resized under either reading. The in-deck common mode
is 7 to 13 mV below a whole-circuit reading before F5, because it leaves out switch charge.

## Comparator and clock buffer

**SR latch hysteresis.** The first StrongARM used a NAND SR latch straight on its latch nodes,
which loaded them unevenly and gave more than 1 mV of hysteresis. Fix: inverters on the latch
nodes, then a NOR SR latch.

**Offset ramp stopped.** The comparator's offset ramp stopped with "timestep too small" at 10
and 20 ps maximum steps. Fix: a 50 ps maximum step.

**Clock edge at ss_cold.** The first clock buffer gave a 140 ps edge at ss_cold. Fix: the
output stage was widened to 11 um (NMOS) and 22 um (PMOS).

**Measures on expressions.** `meas` on a `let` vector or on `v(a,b)` failed inside the control
section. Fix: a voltage-controlled source forms the difference as a node.

## Controller through the flow

**Output window's late bound out of reach.** With the controller's outputs bounded to 0.75 ns
after the buffered CLK, the routed controller's setup slack at the flow's slow corner read
-0.60 ns (40 % utilisation, clock buffers every 100 um). Cause: the kit's Liberty caps every
net at fanout 8, so 103 flops need three levels of clock buffers, 0.5 to 0.6 ns at 1.08 V and
125 C; a flop's clock to output into a switch driver and 40 fF of wire adds 0.4 ns; the line
switches, which an XOR of two flops forms, came 1.35 ns after the edge. Buffers every 50 um
gained 0.04 ns (-0.56 ns). Fix: the late bound moved to 1.5 ns, with the co-simulation,
dac_settle and line_reset at the new bound; setup slack at the slow corner is now +0.120 ns.
In the clean-clone run of 5d58b84 dac_settle at ss_cold reads 0.041 LSB (0.015 before), and
the LSB section weighs 1.021 of its share in the dynamic bench at ss_cold (1.007 before), which
is over the plan's 0.1 LSB at a b3 transition and stays open as bridge_weight.

**Clock root at fanout 16.** At the flow's default 100 um between clock buffers the tree had
no middle level and its root drove all 16 leaf buffers, over the kit's fanout limit of 8. Fix:
CTS_BUF_DISTANCE 50 and CTS_CLUSTER_SIZE 8 (flow/config.mk); no net now exceeds fanout 8.

**Fanout count crashed OpenROAD.** `sta::max_fanout_violation_count` in flow/report.tcl stopped
OpenROAD with a segmentation fault on the routed database. Fix: the report prints the worst
fanout slack from `sta::max_fanout_check_slack` instead (flow/report.tcl).
