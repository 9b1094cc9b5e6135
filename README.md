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

| Block | Source |
|---|---|
| Capacitor array | design/cdac_array.sp |
| Transmission gate | design/tgate.sp |
| Tap gate and S_k | design/tap_gate.sp |
| Clock buffer | design/clock_buffer.sp |
| Bottom-plate driver | design/bottom_driver.sp |
| StrongARM comparator | design/strongarm.sp |
| Analog top, with estimated wire loads | design/camshare_analog.sp |
| Controller | rtl/camshare_ctrl.sv |

## Results

The figures below come from `make test` on a clean clone of commit 57f8168 (signoff 1.6c,
its spec/table.md and the benches' logs). Every one is from the schematic, with estimated wire
loads; no layout is drawn yet and the model is not built. Only the typical corner is closed in
this first cut, and the rows that miss at ss_cold are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| reject: 5.3125 MHz against 312.5 kHz (ideal 24.55 dB) | at least 22 dB | 24.55 dB | 26.07 dB | 24.56 dB | schematic |
| iir: IIR coefficient from a step | 0.313 to 0.353 | 0.333 | 0.432 | 0.329 | schematic |
| bank: bank difference at +-90 %, seeds 1 and 2, trim code 8 | at most 0.5 LSB | 0.012, 0.037 LSB | 0.52, 0.79 LSB | 0.023, 0.031 LSB | schematic |
| power: VDD, VREFP, VREFN and VCM | at most 150 uW (tt) | 27.6 uW | 22.0 uW | 35.7 uW | schematic |
| convert_tt and convert: largest code error | at most 1 LSB | 1 LSB | 6 LSB | 1 LSB | schematic |
| gain: signed gain error (project row) | -1 % to +3 % | +2.17 % | -11.5 % | +2.57 % | schematic |
| sample_settle: sampling error before the edge (project row) | at most 0.1 LSB | 0.011 LSB | 3.3 LSB | 0.00002 LSB | schematic |
| dac_settle: DAC error at the strobe (project row) | at most 0.25 LSB | 0.006 LSB | 4.0 LSB | 0.0001 LSB | schematic |
| alias, sndr, model_gap | | not built | | | model |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | not built | | | |

Printed beside the rows at tt: offset -0.11 LSB, the CLK source's own power 0.58 uW, the held
voltage 0.885 of the input at steady state, and a held sampling error after the edge (charge
injection included) of 0.22 LSB.

## Sign-off

camshare needs the `signoff` command, which is installed on the design machines and is the
project's sign-off. `make test` runs it whole on every configuration in signoff/. Only a run
whose last line reads SIGNOFF PASS is signed off. Until then signoff/pending lists every row
that is not met and every part of the specification that is not built, each with its reason,
and CI prints that list.

It also needs ngspice 45 with XSPICE and its Icarus shim (ivlng.so), Icarus Verilog 13, the
IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy.

## Use

    make sim      # the whole converter at typical on a 312.5 kHz sine, codes beside the ideal ones
    make test     # unit tests, controller tests, then signoff run on every configuration

`make` builds the controller for d_cosim, and `make tables` remakes the gm/ID, switch and
delay tables (build/tables) and doc/sizing_tables.png. A whole-circuit frame of 200 ns costs
about a minute on one thread, so a whole-circuit bench takes 5 to 20 minutes and a full
`make test` about 25 minutes on 8 cores.

## Documents

- doc/design_review.rst: the review of the plan, with the test that covers each finding
- doc/failures.md: design failures met so far, with their causes and fixes
- signoff/pending: what is open
