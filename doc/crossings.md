# Crossings

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast
transistors with hot, high supply and fast passives. The specification's ranges allow other
pairings, so each block's shortest bench was run once at five more. `make crossings` runs them
from benches/crossings.toml, outside CI, and keeps each run's log in build/crossings. Passives
are typical unless the corner names them.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | typ |
| ff_hot_low | ff | 1.08 V | 85 C | typ |
| ss_cold_high | ss | 1.32 V | -20 C | typ |
| ss_cold_bcs | ss | 1.08 V | -20 C | res and cap bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | res and cap wcs |

## Results

`make crossings` on 2026-12-23 on the circuit with the drawn array's extraction and the
line-side DAC capacitors at 4.8 fF a unit. The history compensation part went from 157.4 to
165.5 fF while it ran; of these benches only taps holds it, on a node that does not move
there. The array's bench is the taps bench, which runs on the array's extraction, as in the
sign-off.
sampling and dac_settle hold the extracted track part of 5.30 fF a unit as estimates. Every
row met its limit at every crossing, so no block was mended and no crossing became a row.

| Figure (limit) | ss_hot_low | ff_hot_low | ss_cold_high | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| sample_settle, LSB (0.1) | 0.00002 | 0.0006 | 0.0000 | 0.050 | 0.0002 |
| dac_settle, LSB (0.25) | 0.0002 | 0.0013 | 0.0001 | 0.011 | 0.0024 |
| tap_spread, % (1) | 0.70 | 0.69 | 0.68 | 0.95 | 0.58 |
| comparator decision, ns (strobe half 6.25) | 0.96 | 0.53 | 0.79 | 1.25 | 0.38 |
| comparator offset, mV | 0.31 | 0.31 | 0.31 | 0.31 | 0.31 |
| clock edge at the taps, ps | 96 | 73 | 63 | 79 | 69 |
| clock buffer delay, ps | 157 | 110 | 108 | 152 | 90 |

The tap spread rose from 0.06 to 0.60 % (schematic array with estimated tracks, 933dcca) to
0.58 to 0.79 % on the extracted array, where two units of one bank keep 0.20 fF of coupling
between their tops (doc/failures.md). The row above is from a second run of the taps bench
alone (`signoff sim benches/crossings.toml taps --corner ...`), after the trim capacitors
moved to the ends of the odd row and their lanes got empty lanes beside them, which moved
the bottom-group lanes and changed their couplings by about 0.4 fF. The other benches of the
table hold no part of the array's layout and were not run again. At ss_cold_bcs the spread
read 0.87 % on the array before that change (commit 0fd0db2, run again the same way) and
0.95 % after it, 0.05 % inside the limit.

The whole-circuit benches (tones, step, bank) were not run at the crossings. Their blocks'
settling at ss_cold_bcs, the slowest crossing, is better than at ss_cold, where the sign-off
runs them, because the capacitors are smaller.
