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
     - Line A carries the same four capacitors and switches, with a fixed code tied on:
       8 at first, 4 on the extracted array, which leaves line B a few fF short of line A.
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
     - The controller's outputs must leave between 0.1 and 1.5 ns after the buffered CLK
       (first 0.75 ns, moved when the routed controller could not meet it; see the section
       on the routed controller below). d_cosim applies 1.5 ns at the slow corner, 0.8 ns
       at typical and 0.1 ns at the fast corner (benches/fixture.sp).
     - Every whole-circuit bench at its corner, and dac_settle at the late bound. The flow
       bench holds the window as output delays at the slow and fast corners (flow_setup,
       flow_hold).

Closing the slow and cold corner
--------------------------------

The first cut missed every row at ss_cold, because near VCM a transmission gate has almost no
overdrive there. The fix widens S_k and the line switches, gives the DAC capacitors on the
line side that carry the unit-side parasitic back, and gives every bottom group the same VCM
switch. It keeps the frame schedule, the switching scheme and the list of blocks. The changed
plan went to a reviewer with the specification and nothing else, who worked cases through it
in schematic runs of their own. Their three findings come first below. The rows after them
were found while building and drawing the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A level that ends near 0.55 V on one side is the slowest sample at ss_cold (about
       120 kohm um). With S_k at 2 um and IN_X at 12 um, a 0.05 V step from VCM (0.65 and
       0.55 V) read 0.187 LSB before the edge, where the sampling bench's own levels read
       0.097 LSB. A unit that starts from an old held value instead of VCM is slower still.
     - blocks sample_settle, iir
     - S_k at 2.5 um and IN_X at 16 um (0.079 LSB on that level). The schedule already
       resets every unit to VCM (line reset with all S_k closed, R12 to F15) before it
       samples again, so the held-value start does not occur.
     - benches/sampling.sp now holds the 0.05 V level among its four, at every corner
       (sample_settle). step at every corner for the IIR coefficient.
   * - 13
     - S_k's channel charge is a gain of 3 to 8 % that depends on the level and on the
       corner, larger at ff_hot with cap bcs, where the unit is also smallest. The
       reviewer's estimate of gain spread was about 6 % from ss_cold to ff_hot, and the
       compression gives HD3 of -44 to -48 dBc at -1 dBFS at ff_hot.
     - threatens gain, convert and sndr
     - The line-side DAC capacitors are set so that the three corners sit inside the gain
       window (tones: ss_cold -0.14 %, tt +0.20 %, ff_hot +1.77 % with S_k at 2.5 um). The
       distortion is left to the model, which needs its own injection curve at each corner.
       Half-size dummy switches are the fix if the model's sndr misses.
     - tones at every corner (gain, convert). The model's sndr row is not built yet
       (pending).
   * - 14
     - The 32 um VCM switches of the bottom groups still sit at VCM, about 1.8 kohm at
       ss_cold. A -1 dBFS tone at 75.078 MHz (k = 15) finds the bottom nodes 17 to 81 mV
       off VCM at the sampling edges, and the reviewer's frame output lost about 3 dB of
       rejection (33.1 dB against 35.9 dB ideal). The DC taps bench cannot see it.
     - threatens alias
     - Not fixed. Wider switches (about 300 um) cost an estimated 50 uW. A boosted gate
       during sampling is the better fix.
     - camshare/alias15.py, project row alias15 at every corner: a -1 dBFS tone at
       75.078 MHz in a cosine and a sine run, the held magnitude against the ideal passband,
       at least the specification's 30 dB. On the extracted array, in the clean-clone run of
       commit 717bae9: 40.5 dB at tt, 34.4 dB at ss_cold, 40.6 dB at ff_hot, where the
       ideal is 35.9 dB; the reviewer's estimate for ss_cold was 33.1 dB.
   * - 15
     - Taps by group. On one DC level, bank A's 16 tap weights spread by 2.2 % at ss_cold,
       each bottom group alike and the fixed units highest. When S_k opens, its charge moves
       the bottom node of its group by an amount that depends on the group's capacitance,
       and c_u keeps 14 % of that bounce in the held value. An alternating pattern of the
       same size leaks half of it at 40 MHz.
     - blocks alias
     - The same VCM switch, 32 um a device, for every group and for the fixed units, which
       sat on VCM directly before (0.40 % at ss_cold).
     - benches/taps.sp at every corner, project row tap_spread (1 %, which leaks at most
       0.5 % at an alias and keeps the worst k of row 4 at 33.5 dB against the ideal
       35.9 dB).
   * - 16
     - The drawn array gives each bank unit's top plate about 4.1 fF of track and fringe,
       where the schematic had assumed 0.25 fF. Wire capacitance does not follow the MIM
       corner, so MIM compensation alone would let the gain move by about 3 % between
       cap bcs and cap wcs. Tracks of bank A beside tracks of bank B also coupled 1.3 fF,
       which carries the sampling bank's input into the converting bank's comparator node.
     - blocks gain, convert
     - The track part of c_u is given back by drawn metal finger capacitors from each line
       to its groups, equal to it within 2 %, and the MIM part covers S_k only. Every
       channel carries one bank's tracks between grounded shields, with a shield between
       its two tracks too, and a TopMetal1 strap on vss lies in every gap next to a bank row.
     - signoff/cdac_array.toml on the extracted array: finger_ratio (0.95 to 1.05),
       ab_coupling (0.05 fF), top_spread (0.1 fF). signoff/camshare.toml simulates the
       array's extraction in every bench that holds it (tones, step, bank, alias15, taps),
       so gain, convert and tap_spread judge it at every corner.
   * - 17
     - Every trim switch that is on adds about 4 fF of its own to line B, so the 2 and 4 fF
       bits acted like 6 and 8 fF and the code stepped backwards at every carry (code 7
       about equal to code 9).
     - costs trim range
     - Each bit's switch scales with its bit (1.5 um for bit 3 down to 0.19 um for bit 0).
     - make trim, whose log lists the figure of every code it ran.

Review of the closed corners
----------------------------

With every transistor row met at the three corners on the extracted array, a design review of
that circuit and whole-circuit runs beside it looked for passes that rest on effects no bench
isolated. Its seven findings follow, each with the case that it worked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The bank line (about 290 fF) did not finish its reset to VCM at ss_cold in the
       6.25 ns window: near VCM at 1.08 V and -20 C neither device of the transmission gate
       is on. The line kept 3.2 % of a 0.72 V level and 7.3 % of a 0.1 V level, a 17th tap
       of about 0.3 unit on the input at R0. A k = 1 run read 32.6 dB against the ideal
       36.2 dB, and reject 22.37 dB against 24.55 dB. A 24 um reset switch left 3.5 %.
     - blocks alias
     - The line is precharged to VREFP (F1 to R1) through a PMOS alone, which is fully on
       at that level, and the history's common mode moves to vcm + (1 - r)(VREFP - vcm),
       with r = 0.63 the held ratio, about 0.75 V, which the comparator and the presets
       take. The bottoms of the bank, kicked through the finger capacitors by the
       precharge, recover through VCM switches widened from 32 to 64 um. The VCM reset of the lines stays for the end of the frame
       (R12 to F15). The bench's first version read 0.79 LSB at ss_cold; now 1.3e-4 LSB or
       less at all three corners (doc/failures.md), and reject at ss_cold 24.57 dB.
     - benches/line_reset.sp, project row line_reset (0.1 LSB, the largest of ten levels
       from 0.05 V to full scale on both sides) at every corner; the planted fault
       precharge_to_vcm (line B precharged to VCM instead) must fail it. Project row alias1
       (k = 1, at least the specification's 30 dB) at every corner.
   * - 19
     - The controller's outputs drove up to 44 um of switch gate through ideal bridges with
       100 ps edges. A kit buffer into the in_a load gave a 0.75 ns edge at ss_cold, and the
       switch drivers' charge was missing from the power row.
     - misreports power, threatens the reset and sample windows
     - A switch driver in the analog top (design/switch_driver.sp) for IN_X, the precharge,
       the line reset, H_X, SEL_X, SHARE, the node resets and the strobe, each sized for its
       load, supplied from VDD. The bridges' delay and edges per corner come from a kit
       buffer into the largest driver's input (benches/ctrl_edges.sp).
     - ctrl_edges at every corner (printed: edges, delay and the input capacitance of each
       kind of controller load, which the README gives per pin); tones' power row counts the
       drivers.
   * - 20
     - Nothing cleared the history after RST_N, and DVALID rose in frame 1. A full-scale
       stale history gave about 21, 7, 2.4 and 0.8 LSB of error on the first four outputs.
     - gives wrong first outputs
     - A reset that holds both CLK edges clears the history, the lines and the units (the
       line reset, SHARE, H_X and the node resets held on) until the first CLK edge after
       RST_N rises. A reset shorter than one period resets the logic only. Row 42 replaced
       this with a clear that every reset sets.
     - camshare/startup.py, project row startup (1 LSB on the first two outputs with DVALID
       high, history preset to +0.7 V) at every corner; tests/rtl/schedule_tb.sv checks the
       clear after every reset, a release in the CLK-high half and a short reset among them.
   * - 21
     - The trim switches were sized for 20 kohm um near VCM, where the kit gives 55 to 120,
       so the trim nodes settled in 1.3 to 2.9 ns at ss_cold and line B carried more than
       line A, an alternating error that a DC trim cannot null.
     - costs bank margin
     - Trim switches at 3 um for bit 3, scaled by the bit, with the kit's resistance in the
       comment; make trim run again (nominal code 6).
     - bank at every corner; dynamic (bank_dynamic) at every corner.
   * - 22
     - The banks differed on a moving input: bank B 0.8 % (tt) and 1.2 % (ss_cold) more
       gain than bank A at code 7, an image about 44 dB down, and an SNDR of 36.8 dB at
       ss_cold from the transistors alone, where the ideal filter gives 40.0 dB.
     - threatens sndr
     - Findings 18 and 21 mended, and the bank trimmed at the nominal code found with no
       mismatch (code 6), where the dynamic runs before had used the mid code 8. The bench
       gives each bank half of each phase set. That left about 0.5 % in the codes (0.49 %
       at tt, 0.60 % at ss_cold, 0.51 % at ff_hot), whose cause, the banks' unequal DAC
       weights and sampled parasitics in the drawn array, is row 29. With the array drawn
       alike for both banks and the trim at code 4, the row reads -0.011 % at tt and
       +0.079 % at ss_cold (doc/failures.md).
     - camshare/dynamic.py, project row bank_dynamic (0.2 %) at every corner, which also
       prints the transistors' SNDR beside the ideal filter and quantizer on the same
       outputs, each bank's DAC steps and the step-fit figure.
   * - 23
     - camshare/deck.py wrote ngspice's start-up file into the run folder again for every
       deck, while decks started before it read it; of eight decks started together three
       lost the kit's PSP models.
     - fails CI at random
     - The start-up file is written once per folder before any deck starts, and a deck
       refuses a folder without it.
     - tests/test_deck.py starts eight decks in one folder.
   * - 24
     - CI's critical path: tones took 60 minutes at ss_cold as two 12-frame decks, bank 43
       minutes, and the whole run 3930 s.
     - CI over its time
     - Tones runs each tone as two decks of 7 frames from a preset history, and bank runs
       its two codes' decks side by side.
     - .ci/run prints its wall time; the README gives the clean-clone run.

Review of the precharge and the clocked clear
---------------------------------------------

The line precharge to VREFP and the start-up clear change the switching scheme and the frame
schedule, so the changed plan went to one reviewer with the specification and nothing else,
who worked cases through it at the worst corner and reported four findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A reset released while CLK is high ended the clear at the next rising edge, R0 of the
       first frame, so the units of tap 0 were still held at VCM by the clear while tap 0
       samples.
     - gives a wrong first output
     - The clear is the AND of a rising-edge and a falling-edge flop that sample RST_N, so
       it starts only once a reset holds both edges and ends at the first edge after the
       release, R15 or F0, before tap 0 samples. Row 42 replaced the two flops, and the
       clear now always ends at F0.
     - tests/rtl/schedule_tb.sv releases a reset in a CLK-high half and checks the clear's
       end; a rising-edge-only clear fails that bench (run as a scratch check, not kept).
       Project row startup.
   * - 26
     - The plan's history and unit capacitances did not give one consistent a, so the noise
       budget and the common-mode shift of the history computed from them disagreed.
     - misstates a budget
     - The project takes a from the step bench (held ratio 0.627 on the extracted array)
       for the presets and the common mode. The noise budget is derived again with the model.
     - step (iir) at every corner. The model is not built yet (pending).
   * - 27
     - With the lines precharged to VREFP, a difference between the p and n lines'
       capacitances no longer cancels: it gives a differential offset, and because the banks
       alternate, a bank term.
     - costs offset and bank margin
     - Not changed. The p and n lines are drawn alike, and the bank and dynamic rows see
       what is left.
     - bank and dynamic at every corner. No row prints the p and n line capacitances
       apart; signoff/pending lists it.
   * - 28
     - Long decks: the added whole-circuit rows would take single benches past the per-run
       time and CI past its limit.
     - CI over its time
     - As row 24.
     - As row 24.

Findings of the dynamic bank bench
----------------------------------

Reading the comparator node before every strobe of the dynamic bench's conversions gave each
bank's DAC step per decision, which the whole-circuit rows had not looked at. Two findings
follow; these came from the bench and the extraction, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - On the drawn array bank B's DAC was not a scaled copy of A's: per LSB, B's group of 2
       stepped the node 2.1 % more than A's against the group of 8, from 0.77 fF between
       B's group of 2 and the comparator node (the bridge beside line B's cap of group 2)
       and B's bottom lanes under the units' top-plate islands; A's units sampled 1.9 fF more
       of the other bank's bottoms. The trim balanced the mixture at code 120's pattern with
       line capacitance (code 6 against A's 4), and the tone read +0.50 % at tt through a
       SAR rebuilt from the measured steps.
     - misses bank_dynamic
     - The history compensation in two halves around the bridge, bottom lanes clear of the
       islands and swapped between the halves, bank B's groups rising at the inner edge.
       Group weights now match within 0.07 fF, and `make trim` finds code 4, line A's code.
     - camshare/dynamic.py: bank_dynamic at every corner, with dac_pattern_diff_pct
       printed; bank at every corner; cdac_array's rows (top_spread, finger_ratio).
   * - 30
     - The LSB section steps 0.970 of its weight at tt, 1.007 at ss_cold and 0.937 at ff_hot
       against the bank's group of 8, so each b3 transition is up to 0.5 LSB off, where the
       plan gives the bridge weight error 0.1 LSB; the dynamic bench's SNDR at ff_hot reads
       37.2 dB against 40.2 dB ideal. The bridge's formula leaves out the bank tops' coupling
       to their own bottoms, and the LSB node's own capacitance is wiring, which the cap
       corners move against the MIMs.
     - costs DNL, threatens sndr
     - Not changed yet: no bridge size centres a 7 % spread over the corners, and a larger
       bridge lowers the gain row's margin at ss_cold.
     - Printed by the dynamic bench (lsb_section_weight_a, lsb_section_weight_b); no row.
       signoff/pending lists it as bridge_weight.

Findings of the model
---------------------

Building the model from block runs and setting it beside the whole-circuit rows gave three
findings. These came from the model's own runs and the transistors' records, not from a
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The alias rows held the transistors' held magnitude against the ideal filter's, but the
       held node carries only about 0.62 of the ideal value, because the line takes its share
       of every sample. alias1 read 39.47 dB at tt against the ideal 36.2 dB, and k = 15 read
       4.5 dB better than the ideal equation with no mechanism behind it.
     - misreports the alias rows by 4 dB
     - Each alias bench reads each bank's own gain at the held node from a DC run and holds
       the alias against the ideal passband times that gain. alias1 at tt reads 35.38 dB.
     - alias1 and alias15 at every corner, with held_gain_a and held_gain_b printed; the
       model's rejection without mismatch at k = 1 and k = 15 beside them (doc/model.md).
   * - 32
     - S_k gives its unit 5 to 9 % of the level as channel charge when it opens and takes
       charge back from the shared node when it closes for the share. The net is a gain that
       falls with level (0.4342 of the level at 0.2 V and 0.4208 at -0.72 V after one share at
       tt), a compression that the whole circuit shows too (its held values on the 312.5 kHz
       tone fall 1.8 % from 0.26 to 0.67 V at tt). It costs the model's SNDR about 0.7 dB at
       ff_hot.
     - costs sndr margin
     - Not changed. The model takes the bank's level from the share run rather than from the
       held unit.
     - The model bench's sndr at every corner; the taps bench prints share_level and
       share_held.
   * - 33
     - With the LSB section at 0.933 of its weight at ff_hot, the model's SNDR after trim is
       35.8 dB worst of 200 seeds, under the specification's 36 dB; the weight alone leaves
       36.5 dB without noise, 39.0 dB at its full weight.
     - misses sndr at ff_hot
     - Open with row 30: the bridge must be set again for the LSB node's wiring.
     - The model bench's sndr at ff_hot; signoff/pending lists sndr.

The routed controller
---------------------

Taking the controller through the kit's stock ORFS flow (flow/run.sh, flow/config.mk and
flow/camshare_ctrl.sdc) and timing it at the flow's slow and fast standard-cell corners with
the 5 % derates gave one finding on the plan's timing. It came from the flow's own reports, not
from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The controller's outputs were to leave at most 0.75 ns after the buffered CLK (row 11).
       Routed at the slow corner (1.08 V, 125 C), the clock tree alone takes 0.5 to 0.6 ns:
       the kit's Liberty caps fanout at 8, so its 103 flops need three buffer levels. A
       flop's clock to output into the 45 to 50 fF of a switch driver and its wire takes
       another 0.4 ns, and the line switches that an XOR of two flops forms arrive 1.35 ns
       after the edge. Setup slack at the slow corner read -0.60 ns at 40 % utilisation and
       -0.56 ns with 50 um between clock buffers; no placement setting reaches 0.75 ns.
     - blocks flow_setup
     - The window's late bound moves to 1.5 ns. The co-simulation applies 1.5 ns at the slow
       corner and 0.8 ns at typical (benches/fixture.sp), as do line_reset and dac_settle;
       with 1.5 ns the DAC has 4.25 ns to settle before the strobe. In the clean-clone run
       of 5d58b84, dac_settle at ss_cold reads 0.041 LSB against its 0.25 LSB budget (0.015
       at 0.75 ns), the flow's setup slack at the slow corner is +0.120 ns, and every other
       row reads within 0.05 dB, 0.02 LSB or 0.02 % of the run of 61653d4. The LSB section's weight in
       the dynamic bench at ss_cold moved from 1.007 to 1.021, which bridge_weight carries.
     - flow_setup and flow_hold (the window as output delays at both flow corners), and
       every whole-circuit bench and dac_settle and line_reset at the new bound.

Review of the output window
---------------------------

Moving the late bound of the controller's output window to 1.5 ns changes a timing budget of
the plan, so the changed plan (the window and the DAC settling budget of 0.25 LSB in 4.25 ns)
and the specification were given to one reviewer, after the change had been built. The
reviewer found no switch that closes on a node before another opens, and reported four
findings. Each was then run on the transistors or read against the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The precharge closes on F1 through one flop and opens on R1 through another, so the
       window allows it to close 1.5 ns late and open 0.1 ns late: a pulse of 4.75 ns where
       the benches applied 6.25 ns. A residue sized for 6.25 ns would grow by e^(1.5/tau).
     - costs margin
     - None needed. With the shortest pulse the line keeps 0.0007 LSB at ss_cold, against
       under 3e-5 LSB with the full pulse and a limit of 0.1 LSB (`signoff sim` of
       line_reset at ss_cold on the circuit of 970ac3d with the short pulse, array
       extracted).
     - line_reset, which now applies the shortest pulse at every corner.
   * - 36
     - The switch driver takes about 0.25 ns at ss_cold and the bottom driver more, so less
       than 4.25 ns is left for the DAC to settle, and the settling error appears in no
       budget.
     - costs margin
     - None needed. The dac_settle bench holds the kit buffer, the switch driver and the
       bottom driver with the control 1.5 ns late, and reads 0.041 LSB at ss_cold. The
       model takes that settling from its own dac_settle run at each corner.
     - dac_settle at every corner; the model's sndr rows.
   * - 37
     - S_A0 closes at R0 on the buffered CLK, but IN_A only 1.5 ns later at ss_cold, so unit 0
       has about 4.5 ns to settle from VCM where the other units have 6.25 ns. The taps bench
       applied 0.4 ns at every corner and could not see it.
     - costs margin
     - None needed. With IN_A 1.5 ns late at ss_cold, unit 0 lies inside the spread of the
       16 units, and the spread reads 0.632 % against 0.622 % at 0.4 ns (`signoff sim` of
       taps at ss_cold with tc = 1.5 ns, array extracted).
     - tap_spread and the model's tap weights, with the taps bench now at the corner's bound
       (1.5, 0.8 and 0.1 ns at ss_cold, tt and ff_hot).
   * - 38
     - The plan's schedule table has no row for the precharge, and the comparator's strobe
       enable has no stated launch edge; an enable that fell at R10 would cut b0's
       evaluation short at ff_hot.
     - cosmetic
     - The datasheet's frame schedule lists the precharge at F1 and R1. STB is launched on
       falling edges only (F4 on, F11 off), so it never moves at a strobe.
     - The logic bench's schedule check at every edge.

Review of the model and the drawn array
---------------------------------------

A design review of the model set beside the transistors, and of the drawn array, worked six
cases through them. The review's runs were made outside the project; each fix below names the
project's own run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The LSB section weighs 0.970, 1.007 and 0.937 of its value against the group of 8 at
       tt, ss_cold and ff_hot. Only the MIMs' area terms follow the cap corner, and the fixed
       share of the LSB node (wiring and shields) and of the bank unit's weight (its finger
       and its top's coupling to its own bottom) is 0.18 and 0.19, against 0.02 of an all-MIM
       bridge, so the weight moves by 0.29 of the MIM's change. An all-MIM bridge centred at
       tt still reads about 0.969, 1.000 and 1.027.
     - costs DNL, misses sndr at ff_hot
     - The bridge is 75.2 fF of MIM beside a 65 fF finger capacitor drawn like the line-side
       fingers, solved from the model's caps_convert readings of the whole LSB node for a
       weight of 1 at tt with no slope in the MIM's scale (design/cdac_array.sp gives the
       formula). The dynamic bench at ss_cold also showed the group of 2 settling short,
       which read as a heavy LSB section, so groups under four units are driven as four.
     - Project row lsb_weight: the dynamic bench's steps, both banks, within 1.25 % of 1 at
       every corner; 1.006, 1.001 and 1.003 (bank A) in the clean-clone run of 8c738e4. The
       model bench prints lsb_section_weight from caps_convert (1.0004, 1.0006 and 0.9993).
   * - 40
     - The comparator decks held both inputs at VCM, where the comparator node sits near
       0.72 to 0.74 V while converting with the lines precharged to VREFP, so the noise that
       the model takes (610, 501 and 745 uV at tt, ss_cold and ff_hot) was read at the wrong
       operating point.
     - misstates the noise budget
     - benches/conversion_cm.sp reads the node's common mode at the deck's own corner from
       the line and node capacitances (0.7230, 0.7215 and 0.7229 V, 7 to 13 mV under a
       whole-circuit reading before F5), and both comparator decks run there. The noise
       fell to 541, 432 and 698 uV, because the integration time falls more than gm does; the
       input pair was not resized.
     - The comparator bench and the model's comparator_noise deck at every corner;
       tests/test_benches.py checks that no input source of either deck sits at VCM.
   * - 41
     - One held ratio, 0.627 read at tt, set the history's common mode and every preset at
       every corner, where ss_cold reads 0.640 and ff_hot 0.602. At ff_hot the preset was
       17 mV high, about 0.05 LSB of bias in the bank bench and 0.075 LSB on the first
       output of tones.
     - biases the bank and tones rows
     - Every whole-circuit bench first reads the ratio at its own corner (camshare/blocks.py,
       held_state): the taps decks' share over the level, times the taps deck's share
       capacitance over line A's capacitance at the share on the analog top, with the
       probes at the common mode that a first, capacitive reading gives. It reads 0.627 at
       tt. The history's common mode that the whole circuit settles to sits a few mV above
       vcm + (1 - r)(VREFP - vcm) (0.7565 V at tt against 0.7492 V, scratch whole-circuit
       decks), from switch charge that the formula leaves out; that part of the preset's
       error decays by a third at each share.
     - Each whole-circuit bench prints its ratio and common mode; tests/test_deck.py.
   * - 42
     - The clear's two flops had no reset, so the line resets, SHARE_X, H_X and CRST were
       unknown from power-up until a rising and a falling CLK edge came under reset. If CLK
       started only after RST_N rose, nothing was cleared, DVALID still rose in frame 1, and
       a history left near 0 V common mode would put the comparator near 0.45 V.
     - gives wrong first outputs, fails the reset row
     - RST_N sets the clear asynchronously, and two falling-edge flops release it. The first
       falling edge after release leaves it on and the second ends it and is F0 of frame 0,
       so every reset ends with at least a whole period of clear on a running clock, and
       DVALID first rises at the 29th falling edge after release, one period later than
       before. The frame schedule is unchanged. The whole-circuit fixture now releases RST_N
       in the first CLK-high half so that F0 stays at 18.8 ns, and holds the benches' history
       preset through the clear (row 46).
     - tests/rtl/schedule_tb.sv, project row logic_startup: from power-up with CLK running
       through reset, with CLK starting 29 ns after release and with a 4 ns reset that holds
       no edge, no output may be unknown and DVALID may not rise before the clear has held a
       whole period after release. The old clear fails all three cases (run as a scratch
       check, not kept). Project row startup.
   * - 43
     - Every even slot of a bank is on the group of 8's bottom node and every odd slot on the
       other groups, so a difference between those sampling paths at high frequency
       alternates slot by slot and lands at k = 8 (40.078 MHz). A whole-circuit run read the
       alias there about 2 dB below the model at tt and about 10 dB below it at ss_cold, where
       the model read 50.3 dB at both; the model's tap weights came from DC levels alone.
     - misreports the model's rejection away from k = 1 and 15
     - The model takes each unit's sampling response from an AC run of its own path (IN_A,
       S_k, its bottom group), 0.5 to 80 MHz, at the bench's corner, as a complex weight
       against the mean of the 16 slots. The common part of the response is left to the taps
       and alias decks, because the AC run is small-signal at VCM, where the switches are
       weakest.
     - The model bench prints the responses at 5, 40 and 75 MHz and the rejection without
       mismatch at every k; tests/test_model.py plants 200 ps on the odd slots and reads the
       k = 8 alias open by 17 dB.
   * - 44
     - Nothing held the model's SNDR to the transistors'. On the same 64 outputs of a tone
       near 1 MHz, without noise or mismatch, the transistors read 1.2 dB above the model at
       tt and 1.6 dB below it at ff_hot. The model held 0.9 to 1.3 % more amplitude than the
       transistors.
     - model_gap holds row 1 only
     - The model's share takes the taps deck's own share capacitance, whose history node lacks
       the analog top's wiring and bank B's H_X. The dynamic bench runs the model's block
       decks and the model on its own tone and outputs.
     - Project row model_held_gap: the rms difference of the held charge at the comparator
       node, each in LSB of its own bank's steps, at most 0.1 LSB at every corner; the
       dynamic bench prints both SNDRs on the same outputs beside it. It reads 0.080, 0.050
       and 0.165 LSB at tt, ss_cold and ff_hot in the clean-clone run of 8c738e4, and stands
       in signoff/pending for ff_hot, where the model holds 0.5 % more.

Review of the start-up clear
----------------------------

The clear of row 42 changes the start-up schedule, so the changed plan (the clear, its release
and the fixture's preset held through it) went to one reviewer with the specification and
nothing else, after it had been built. The reviewer reported three findings, worked by
reasoning and one scratch script of the IIR. Each was then read against the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - If the start-up bench held its +0.7 V preset through the clear like the other benches,
       the first outputs would read 0.7/9 and 0.7/27 of it, 6.2 and 2.1 LSB, and the row
       would never test the clear.
     - would void the startup row
     - None needed. The start-up bench sets its preset by .ic alone and leaves it to the
       clear (camshare/startup.py passes hold=False), so the clear must remove it.
     - Project row startup at every corner; the bench's deck has preset_hold=0.
   * - 46
     - Holding the preset through the clear fights it: H_X, SHARE_X and RST_X are all on
       while a 1 ohm switch holds the history, so the lines and units settle between the
       preset and VCM, and the switch absorbs H_X's charge as it opens. The 3 ns from F0 to
       the switch opening has no stated budget. The reviewer also read the switch as an ideal
       element standing between the IP's blocks.
     - could bias every preset bench
     - Not changed. The lines are precharged to VREFP before each share and every unit
       samples afresh in frame 0 (A) or 1 (B), so what the clear left on them is overwritten
       before it reaches the history; frame 0 holds no share. The clear ends at F0 plus the
       controller's 1.5 ns at ss_cold and the switch driver's 0.25 ns, inside the 3 ns. The
       switch is bench stimulus on one node, open (1e15 ohm) before the first sample and in
       no signal path, as the .ic preset was; it stands in for no block. The charge that H_X
       leaves as the clear ends is seen by the start-up row, which holds no preset.
     - A whole-circuit run at tt with a 0.3 V preset read the history within 0.15 mV of it
       from the switch opening to R0 (scratch deck from deck.whole_circuit, array
       extracted). Every preset bench's figures at every corner.
   * - 47
     - A slip that drops RST_B, SHARE_B and HIST_B from the clear would pass logic_startup
       (nothing unknown, DVALID on time) and the start-up row (bank B's differential charge
       is zero at a zero input), though a reset in mid-run with bank B holding a sample would
       leave 12.4 and 4.2 LSB on the first outputs.
     - could hide a slip
     - None needed. tests/rtl/schedule_tb.sv already requires every clear output high and
       the input switches open from the fall of RST_N to F0 on its running bench, mid-run
       resets among them, and its start-up cases require all seven clear outputs for DVALID.
     - The logic bench; with rst_b left out of the clear it reads 28 schedule and 3510
       start-up failures (run as a scratch check, not kept). No transistor bench resets in
       mid-run.
