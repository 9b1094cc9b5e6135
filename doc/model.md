# The converter's model

camshare/model.py holds the converter as charge equations, so that the rows that need many
mismatch draws or long records (alias over 200 seeds, SNDR over 1024 outputs) can be judged
without a transistor run for each. Every parameter comes from block decks that the bench runs
itself at its own corner, through the corner header and leaf netlist that signoff hands it,
and the bench prints each one with the run that gave it.

## Equations

Charges are differential, in fC. In its conversion frame n, bank X shares

    y(n) = [sum_m C_m s_m + c_X r_X + C_H y(n - 1)] / T_X

and then holds Q(n) = T'_X y(n) on its units and line once H_X opens. Banks alternate, A in
odd frames, and share one history. The terms are:

| Term | Meaning | Block run |
|---|---|---|
| C_m | sampling capacitance of unit m: its MIM, track and S_k junction | caps_tops (AC probe on each top, switches open) |
| s_m | what unit m brings of its level x: the bank's net level F(x) plus the unit's own departure from the bank's mean, less the settling error | taps at four levels, with the share that follows, and caps_taps (AC probe on the taps deck's line at its share) |
| h_m(f) | unit m's sampling response at the input frequency f, against the mean of the 16 slots: x is taken as the real part of h_m(f) times the tone's phasor at the sampling instant | response (AC of each unit's path through IN_X and S_k, 0.5 to 80 MHz) |
| c_X r_X | the line-side capacitance times what the precharge leaves of the line's level, a 17th tap | caps_share, line_reset at five levels |
| T_X, T'_X | everything that shares with and without the history, by trim code for line B | caps_share |
| W_j | DAC step of group j, 0.8 V on its bottoms: main-node coupling plus the LSB node's through the bridge, C_b / C_L | caps_convert |
| noise | kT/C of every sample, of the precharge, of the share and of the node resets, and the comparator's input noise times the node's capacitance | temperature, caps, comparator_noise |
| settling | the part of the last DAC step that has not arrived at the strobe | dac_settle |

F(x) needs the share and not only the held unit. S_k gives part of its channel charge to its
unit as it opens at the end of the sample (the unit holds 5 to 9 % more than its level at tt)
and takes channel charge back from the shared node as it closes at F2. The taps bench
therefore runs on into the conversion frame and reads the line before F4, and
F(x) = (y T - c r(x)) / sum C_m for a history that starts at zero, where T is the taps deck's
own line at its share and c r(x) the charge its precharge leaves. Its cubic through the four levels
keeps the compression that the transistors show: the share holds 0.4342 of the level at 0.2 V
and 0.4208 at -0.72 V at tt, and the whole circuit's held values on the 312.5 kHz tone of the
tones bench fall by 1.8 % from 0.26 to 0.67 V.

Every even slot of a bank sits on the group of 8's bottom node and every odd slot on another
group's, so a difference of their sampling paths alternates slot by slot and lands at k = 8.
The response deck closes IN_A, CLK and one S_k at a time on the analog top and reads each
unit's top less its bottom over the input, 0.5 to 80 MHz. At ss_cold the odd slots lead the
even ones by 0.6 to 1.2 degrees at 40 MHz, which brings the model's k = 8 rejection without
mismatch from 50.3 to 40.0 dB at +78.125 kHz (model bench at ss_cold on the working tree), near
the 40 dB that a whole-circuit run outside the project read there. Only the slots'
differences are taken: the run is small-signal at VCM, where the switches are weakest, and its
common part (0.92 of the input at 40 MHz at ss_cold) is more than the alias benches see on a
tone at -1 dBFS, so the common response stays with the taps and alias decks.

The SAR compares Q, less the DAC steps already taken, with zero at each strobe, b6 first, with
VCM-based switching. The comparator's noise is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient: benches/comparator_noise.sp takes the
input pair's .noise density at the start of evaluation through the integrator's bandwidth
1/(2 T_int), with T_int from a transient of the same comparator. Both inputs sit at the
node's common mode while converting, about 0.72 V, which benches/conversion_cm.sp reads
from the macro's capacitances at the bench's corner.

## Mismatch and trim

For each seed every MIM of the array's netlist (extracted, as signoff simulates it) is drawn
once with the kit's 1 %/sqrt(area in um2), on each side, and moves the capacitances it belongs
to: a unit its C_m, T_X, T'_X and its group's step, a line-side DAC capacitor its line and
its group, an LSB unit, the bridge, the history or a trim capacitor. Switch junctions and
wiring are not drawn. The model's trim is camshare/trim.py's search, the one that trims the
transistors, fed with the model's A - B at plus and minus 90 % of full scale with the DAC
forced, read as the bank bench reads it.

## Figures

The bench runs 200 fixed seeds at every corner. alias_p5_db is the 5th percentile over seeds
of the worst rejection of k x 5 MHz + 78.125 kHz, k = 1 to 15, against the 78.125 kHz tone,
at -1 dBFS. alias_edges_p5_db takes the worse of both edges. sndr_db is the worst SNDR of the
codes of a 1.00098 MHz tone at -1 dBFS (205 cycles in 1024 outputs) after the model's trim.
Without mismatch the bench prints the rejection at every k and the SNDR, with and without
noise. The tones bench runs the same block decks beside its transistor runs and holds the
model's rejection of 5.3125 MHz against 312.5 kHz against the transistors' (model_gap_db).

## Held charge against the transistors

The dynamic bench runs the same block decks beside its four whole-circuit decks, and the model
converts the same 16 outputs of the 0.9375 MHz tone from the same starting histories, without
noise or mismatch at the fused code. model_held_gap_lsb is the rms difference of the held charge
at the comparator node before F5, each in LSB of its own bank's group-of-8 step (the
transistors' from the node's steps in the same conversions, the model's from caps_convert).
Both SNDRs on those outputs and each bank's amplitude difference are printed beside it.

The model used to hold 1.1 % more than the transistors, because F(x) took the taps run's share
back out with bank A's share capacitance on the analog top. The taps bench's history node has
neither the history wire nor bank B's H_X, so in the dynamic bench at tt on c60a4ec its line
shares 1351.78 fF against 1366.53 fF on the analog top, with 910.27 fF held on both (caps_taps
against caps_share), and every unit's level came out 1.09 % high.

| Dynamic bench (model, schematic blocks, array extracted) | model_held_gap_lsb | Amplitude A | Amplitude B | SNDR, model | SNDR, transistors |
|---|---|---|---|---|---|
| tt on d3318d1, F(x) over T_A | 0.326 LSB | +1.14 % | +1.19 % | 41.90 dB | 41.31 dB |
| tt on d3318d1, F(x) over the taps deck's share | 0.078 LSB | +0.03 % | +0.06 % | 41.31 dB | 41.31 dB |
| ff_hot on d3318d1, F(x) over the taps deck's share | 0.178 LSB | +0.57 % | +0.56 % | 37.96 dB | 37.15 dB |
| tt on c60a4ec | 0.080 LSB | +0.01 % | +0.01 % | 41.31 dB | 40.36 dB |
| ff_hot on c60a4ec | 0.165 LSB | +0.51 % | +0.49 % | 41.37 dB | 41.37 dB |

The amplitudes are the model's over the transistors'. At tt on c60a4ec the codes differ on one
output of the 16 (output 4, held at 4.03 LSB on the transistors and 3.94 LSB in the model,
either side of the threshold at 4), and that one code moves the record's SNDR by 0.95 dB. The
model bench's sndr_db at tt went from 37.225 to 37.267 dB with the taps deck's share on
d3318d1, and reads 38.624 dB on c60a4ec. On dbaa15e, where the fixture's reset still cleared
the preset history, the row read 1.63 LSB at tt, and the model run from a zero history on the
same records read 0.083 LSB, so the row also catches a history that the decks lose.

The row still fails at ff_hot. There the line is close (the model's held line voltage is 0.22 %
above the transistors' on c60a4ec), but the transistors' comparator node takes the line's
charge 0.58 % more diluted than T'_X over the node capacitance of caps_convert, while their
group-of-8 step is only 0.29 % below the model's. At tt the two are 0.38 and 0.50 % and nearly
cancel. We have not traced this further, and ss_cold has not been run. caps_convert probes
the node with the comparator static, so the comparator's input capacitance while it converts
is one candidate that no block run gives the model yet.

## What it leaves out

The model does not take the part of the bank's response through IN_X and S_k at high input
frequencies that is common to every slot, beyond the settling error of the sampling bench, charge injection of H_X, SEL_X and the node
resets beyond what the share run shows, the p and n lines' difference (line_pn_match in
signoff/pending) or bank B's own tap pattern (bank B takes bank A's).
