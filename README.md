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

RESULTS_TABLE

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
