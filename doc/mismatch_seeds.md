# Mismatch seeds across corners

The bank trim code is fused per die, and in simulation a die is a mismatch seed.
design/trim_codes.txt holds one code per seed, found at the typical corner by `make trim`, and
the bank row applies that code at every corner. This only holds if a seed draws the same
mismatch at every corner, which we checked once with signoff 1.6c and ngspice 45.

signoff runs sample N of a row with `samples` as `.option seed=N`, with N = 1, 2, ... at every
corner, and loads the corner's mismatch sections of the kit (mos_tt_mismatch and
cap_typ_mismatch at tt, mos_ff_mismatch and cap_bcs_mismatch at ff_hot). `make trim` writes
the same tt header for its own runs (camshare/trim.py, header_text).

## What was run

benches/mismatch_seeds.sp holds two cap_cmim units of the array's size (4 x 4 um, mm_ok=1),
each measured by its current at 1 MHz, and two diode-connected NMOS of the comparator's input
size (4 um / 0.13 um, 2 fingers) at 20 uA each. It prints both capacitances with their
relative difference (cap_diff_pct) and both gate voltages with their difference
(vgs_diff_mv). The deck is not part of the sign-off, so benches/mismatch_seeds.toml names it
as a bench beside the locked limits, outside signoff/. The comparator bench gave the
comparator's offset as a second MOS figure.

    signoff sim benches/mismatch_seeds.toml mismatch_seeds --corner tt --samples 2
    signoff sim benches/mismatch_seeds.toml mismatch_seeds --corner ff_hot --samples 2
    signoff sim signoff/camshare.toml comparator --corner tt --samples 2
    signoff sim signoff/camshare.toml comparator --corner ff_hot --samples 2

The comparator runs took about a minute each, and the deck a second.

## Results

| Seed | Corner | cap_1 (fF) | cap_2 (fF) | cap_diff_pct | vgs_diff_mv | Comparator offset_mv |
|---|---|---|---|---|---|---|
| 1 | tt | 24.5698 | 24.7080 | -0.560945 | 5.613 | -1.5625 |
| 1 | ff_hot | 22.1814 | 22.3062 | -0.560945 | 5.489 | -2.1875 |
| 2 | tt | 24.5939 | 24.7003 | -0.431711 | -1.083 | -7.8125 |
| 2 | ff_hot | 22.2032 | 22.2992 | -0.431711 | -1.350 | -6.5625 |

The capacitors move by the corner (cap bcs is about 10 % below typical), but their relative
difference is the same at both corners to every printed digit, for each seed. The NMOS pair
keeps the sign and size of its difference, and the small change comes from the corner's bias
(the gate voltage falls by about 90 mV at ff_hot). The comparator's offset is read in steps of
0.625 mV and follows within two steps.

## Conclusion

A seed draws the same mismatch at tt and ff_hot, so a code found for a seed at tt is that
die's code at the other corners too. ss_cold was not run. Its sections (mos_ss_mismatch,
cap_wcs_mismatch) include the same mismatch files of the kit as those of tt and ff_hot. If
signoff's seeds or the kit's mismatch sections change, the four commands above should be run
again.
