Design review
=============

The plan of camshare was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and reported only faults that they could show. A second
reading of the plan and the specification added three cases later. Each row below names the
failing case, its severity, the fix and the test or run in this project that covers it. Where
the covering part is not built yet, the row says so and signoff/pending lists it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switch that ends a sample, share or hold shared a CLK edge with one that joins the
       same node (IN_X against unit Y15, line reset against H_X, H_X against SEL_X). The race
       moves with corner, so up to 0.44 LSB of bank error and a k = 15 rejection of 29.8 dB.
     - blocks iir, bank, convert
     - Half-slot schedule. The controller works on both CLK edges, and a switch that opens
       does so half a slot before anything on its node closes.
     - ``make logic``: tests/rtl/schedule_tb.sv checks the rule on every node at every edge
       over 400 frames, with a reset in the middle. step and bank run at ss_cold and ff_hot
       in ``signoff run``.
   * - 2
     - The unit-side parasitic c_u samples the input but is never switched by the DAC. At
       1.1 fF it gives +4.5 % gain, 2.4 LSB on a -1 dBFS tone, and lowers a to 0.325.
     - blocks convert
     - S_k beside its unit at minimum width, c_u held to 0.6 fF, history compensation
       (c + 16 c_u)/2.
     - tones prints gain_err_pct and offset_lsb, and the project row gain holds the gain
       between -1 % and +3 % at every corner. step at every corner. The extracted array is
       not drawn yet (pending).
   * - 3
     - The noise budget was quoted at the held node but computed at the input. At the held
       node the signal is 0.89 of the input, so 3.8 mV there gives 35.5 dB.
     - costs margin on sndr
     - Budgets stated both ways, with lines for kT/C, bridge, bank spur and distortion.
     - The model rows sndr and sndr_stretch. The model and the comparator's .noise estimate
       are not built yet (pending). The comparator bench gives a hand estimate only.
   * - 4
     - CI time. At 28 to 38 s a frame, the benches and a serial trim search needed 460 to
       500 frames.
     - costs time
     - Readings start from an .ic preset of the steady state, warm-up is 3 frames, and the
       full trim search is a make target.
     - bank presets the history from the capacitances (camshare/bank.py). The frame cost
       is measured from the tones runs, and .ci/run prints its wall time.
   * - 5
     - DAC settling. The bits pass through the controller's flops and the drivers, so 5.4 to
       5.6 ns remain of the 6.25 ns, and a time constant of 1.24 ns leaves 0.35 LSB.
     - costs margin on convert
     - 0.25 LSB in 5 ns at ss_cold, a time constant of 1.0 ns or less.
     - benches/dac_settle.sp at every corner (dac_settle_lsb). The fixture delays every
       controller output by its corner's bound, so the whole-circuit benches see the late
       DAC at ss_cold.
   * - 6
     - A fixed 16 fF on line A did not match trim code 8, because line B also carries four
       trim switches (up to 0.37 LSB, 2.8 trim steps).
     - costs trim range
     - Line A carries the same four capacitors and switches, with code 8 tied on.
     - design/camshare_analog.sp, and bank_untrimmed from the bank bench.
   * - 7
     - The convert budget. a = 0.333 plus or minus 0.01 alone moves a -1 dBFS 312.5 kHz tone
       by 0.45 LSB, and the total reached 1.05 LSB.
     - can block convert
     - a held to 0.004 at typical, tone at -1 dBFS, gain and offset fitted.
     - tones at every corner (code_err_lsb), step (iir_coeff).
   * - 8
     - The clock load was paid by the bench. CLK drove the 32 tap gates from its 50 ohm
       source, so about 13 uW never entered the power figure.
     - misreports power
     - A clock buffer inside the macro, supplied from VDD.
     - tones prints power_uw from VDD, VREFP, VREFN and VCM alone, and clock_source_uw for
       the CLK source apart.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With the start phase left open, the eight measured outputs of the 312.5 kHz tone could
       all lie in the positive half. A bottom driver that lost its VREFP path on the p side
       would then pass every row, because only b6 = 0 uses that path.
     - hides a broken half of the range
     - The tone's start phase puts the first measured output at the positive peak, so the
       eight outputs run down to the negative peak, and the bench fails unless both values
       of b6 occur on the passband tone.
     - tones (camshare/tones.py), and its unit tests in tests/test_benches.py.
   * - 10
     - No row held the gain. With c_u at 3 fF the gain is 1.12 and inputs beyond 0.71 V
       clip, while the convert row fits the gain away, reject is a ratio and bank a
       difference. Swapped inputs pass as a gain of -1.
     - misses full scale unseen
     - The project row gain on tones.gain_err_pct, -1 % to +3 % (the c_u budget gives
       +2.4 %), at every corner. A swapped input reads -200 %.
     - tones at every corner on the schematic. The extracted array is not drawn yet
       (pending).
   * - 11
     - The controller's output delay was neither constrained nor simulated. At 2.5 ns of
       controller and driver delay the DAC has 3.75 ns to settle and the error reaches
       0.8 LSB. A tap enable that moves before the buffered CLK falls ends a sample by logic.
     - can block convert at ss_cold
     - The controller's outputs must leave between 0.1 and 0.75 ns after the buffered CLK.
       d_cosim applies 0.75 ns at the slow corner, 0.4 ns at typical and 0.1 ns at the fast
       corner (benches/fixture.sp).
     - Every whole-circuit bench at its corner. The flow's output constraints wait for the
       flow (pending).
