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

**Switches at ss_cold (not fixed).** At ss_cold (1.08 V, -20 C) the whole-circuit benches read
a = 0.432, a gain error of -11.5 %, a code error of 6 LSB and a bank difference of 0.79 LSB.
The sampling bench shows 3.3 LSB of error before the sample ends and the DAC settling bench 4.0
LSB at the strobe. Cause: S_k is at minimum width to keep c_u small, and at VCM both of its
devices have little overdrive at this corner, as do the first-cut line switches. These rows
are open in signoff/pending.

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
