Design review
=============

The plan of the receiver was reviewed before design work, by reviewers who had only the specification and the
plan, and the plan was fixed as below. A second reading of the plan later added R1 and R2, and a review of the
first landing R3 to R8, and the comparison of the gain cell with a plain pair R9. Each finding names
the run or test that covers it now. A row of the sign-off table (``signoff/receiver.toml``) is named by its
name; "every corner" means tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR1
     - A pfet follower lifting the TIA output by 0.7 V needs so much width that it loads the TIA drain with 80 to
       270 fF, and the TIA misses bandwidth and margin.
     - serious
     - I times R level shift: 20 uA from a 40/4 um pfet through 20 kOhm of res_high_po, bypassed by 1 pF of
       MIM. With nfet_01v8 at VT near 0.7 V the TIA output sits near 0.87 V, so the shift is 0.4 V, not 0.7 V.
     - Row saturation (op bench, every corner); doc/operating_points.rst at tt and at the slow-cold crossing;
       rows transimpedance, bandwidth and tia_stability.
   * - DR2
     - A long pfet error-amplifier pair with its gates at 0.7 V leaves its tail no headroom at the slow-cold
       crossing, and the mean photocurrent is not cancelled.
     - serious
     - Sense dividers to about 0.45 V; the pair runs in weak inversion at L = 1 um, and its tail is 4/4 um.
     - Row loop_range (closed-loop sweep of the mean input from -10 to +30 uA, every corner); row saturation;
       the op bench at the slow-cold crossing.
   * - DR3
     - A pfet-input StrongARM sees 0.2 to 0.4 V of drive at CML levels, so its own mismatch decides.
     - serious
     - nfet input pair and a deliberately weak tail, clocked by TEST_EN and not TCK inside the latch.
     - Row latch_decision (plus and minus 1 mV at 1.35 and 1.75 V, every corner); rows test_code,
       test_code_mismatch and test_code_corners.
   * - DR4
     - The chain delays data by about 0.5 ns, so bit 254's eye centre falls after a run of two pattern periods.
     - serious
     - The pattern runs on, the run stops at 256 ns, and the latency is found by correlation.
     - Rows function_typical and function (eye bench); tests/test_eye.py.
   * - DR5
     - With the error amplifier's inputs swapped, the solver can return a linear operating point from which
       every row passes, and a margin read from a return ratio that starts at 180 degrees looks healthy.
     - serious
     - The offset loop's margin is printed only when its return ratio at 1 kHz lies within 45 degrees of 0 and
       a 2 us run from the integrator 50 mV off balance settles within 10 mV. The offset bench refuses a
       clipped output.
     - Row offset_loop_stability; the planted fault error_amplifier_inputs_swapped; tests/test_stability.py
       and tests/test_offset.py.
   * - DR6
     - Reset at u = 32 lets a decision taken before the search set bit 5, and a dead search reads c = 0.
     - serious
     - Reset sets u = 0; edge 1 sets u = 32; edges 2 to 7 decide bits 5 to 0; edges 8 to 13 shift c out MSB
       first; DONE with the last bit.
     - Rows controller_bench and controller_reset (``make rtl-test``: the self-checking bench against a
       reference model, with every code, both sides of every step boundary, stale decisions, TEST_EN pauses and
       resets in the search, and the reset test on unknown outputs); the planted fault controller_trial_bit;
       rows test_code, test_code_mismatch and test_code_corners.
   * - DR7
     - A configuration of kind models runs no DRC or LVS, so a drawn gain cell is never checked.
     - serious
     - ``signoff/gain_cell.toml``, of kind analog, for the drawn gain cell and its bias, with its own locked
       limits: DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, extraction, and
       the row gain_cell_stability on the extracted cell at every corner. The receiver's configuration
       simulates both cells extracted.
     - ``signoff run signoff/gain_cell.toml`` (SIGNOFF PASS); the planted fault gain_cell_contact, a gate
       contact of one input-pair finger left out of the drawing, is caught by LVS; tests/test_layout.py.
   * - DR8
     - Truncation, latch offset and a 1 MOhm IBIAS source add up to 1.8 uA of code error on a 3 sigma part.
     - minor
     - The code is read as 0.5 (c + 0.5) uA; IBIAS through 10 MOhm in every bench; latch at about 3 mV.
     - Rows test_code and test_code_mismatch; tests/test_test_mode.py.
   * - DR9
     - A small first-cell pair gives about 13 uA of open-loop offset at 3 sigma, close to the DAC's 16 uA.
     - minor
     - First-cell pair 24/0.25 um, about 3 mV at 1 sigma for the whole cell.
     - Row open_loop_offset (30 seeds, 3 sigma within plus and minus 15.5 uA); row offset.
   * - DR10
     - Noise of the error amplifier, mirrors and sinks reaches the TIA inputs unfiltered.
     - minor
     - The amplifier now drives a 9 pF integrating capacitor, the sinks are degenerated by 5.8 kOhm, and the
       dummy sink's gate is filtered to 0.8 MHz.
     - Row noise (tt and ss_hot).
   * - DR11
     - The TIA output sits above its input by R_F times the sinks' current, which eats the level shift's
       headroom at slow-cold.
     - minor
     - The level shift is sized with it (0.4 V shift, 40/4 um source).
     - Row saturation at every corner; the op bench at the slow-cold crossing and at fast-hot with 1.71 V.
   * - R1
     - Limited data leaves the offset loop about a tenth of its gain, so the plan's loop (L0 = 20) lets the
       residual drift to 3 uA or more under data, and no bench runs long enough to show it.
     - serious
     - The error amplifier integrates: its output drives the main sink directly, with the loop capacitor at
       that high-impedance node, for a loop gain near 270 at tt and the same cutoff (0.4 MHz). The case held:
       the bench loop_under_data measured 7.4% of the gain left under limited data at tt, which leaves the
       new loop a gain near 20 there.
     - Bench loop_under_data (outside CI, ``signoff sim signoff/receiver.toml loop_under_data``); rows
       loop_range, offset, offset_under_data and offset_loop_stability. The benches acquisition_power_up and
       acquisition_test_en (outside CI) run the loop under data until it has settled.
   * - R2
     - Level-shift mismatch has no budget, and at 2% between sides it pushes the open-loop offset past the
       DAC's range on about 2% of parts.
     - serious
     - Level shift budgeted at 2.8 mV between sides at 1 sigma (0.4% of the plan's 0.7 V); 40/4 um pfets and
       1.41/86 um resistors.
     - Rows level_shift_match (30 seeds, sigma; 2.5 mV at tt) and open_loop_offset (3 sigma from -6.1 to
       +6.5 uA at tt, CI run of 6b90100).
   * - R3
     - The offset loop nulls its own offset at the outputs, and under limited data the mean output moves only
       7.5 mV per uA of input offset. Over 30 seeds the loop left 19.9 mV mean and 14.9 mV sigma of
       OUTP - OUTN at DC, partly systematic (mirror drains at 0.55 and 1.0 V) and multiplied by 3.6 through
       the divider, which refers to about 2.7 uA mean and 8.6 uA at mean plus 3 sigma under data. Neither the
       eye nor the offset bench sees it, because both start from the DC point.
     - serious
     - The loop senses the CML level directly through a series RC into a degenerated nfet pair, with no
       divider. A folded cascode keeps the pair's drains balanced, and a long mirror feeds the integrator.
       Budget 1.3 mV at 1 sigma at the outputs, measured 2.08 mV sigma and 0.33 mV mean (design notes,
       section Offset budget under data).
     - Row offset_under_data (30 seeds at tt, 3 sigma from -0.55 to +0.70 uA in the CI run of 6b90100); row
       offset.
   * - R4
     - The level shift's bypass leaves about 7% of each DAC step to arrive through its resistor with a 22 ns
       time constant (28 ns at ss_hot), and at 50 MHz the first decision comes 10 ns after the 16 uA step of
       edge 1. Seed 4 at tt: the sweep finds -0.44 uA (code -1), the search returns 0, because OUTP - OUTN
       reads -35.6 mV at the decision and +35.1 mV settled.
     - serious
     - TCK at 5 MHz, so each code settles for 100 ns before its decision, stated in the design notes, the
       README and the test_mode bench. A shorter level-shift time constant was weighed and left out, because
       the matching or the TIA's bandwidth fails first (design notes, section Settling and the test clock).
       The controller's reset and sequence are those of DR6. Seed 4 now reads -1.
     - Row test_settling (every decision of the real search within 0.1 uA of settled, every corner; 0.028 uA
       at ss_hot); rows test_code, test_code_mismatch and test_code_corners; bench dac_step.
   * - R5
     - The search bench ran the DAC, latch and controller on a stand-in receiver of ideal sources, against the
       rule that no ideal amplifier stands in for the IP's analog blocks, so the chain's settling and gain
       were never in a test-mode row at ss_hot or ff_cold.
     - moderate
     - The stand-in bench and its row search_corners are removed. The test_mode bench on the whole receiver,
       with the controller in d_cosim, carries the test-mode rows at every corner, and the DAC's own figures
       moved to a DAC bench without a row.
     - Row test_code_corners (ss_hot and ff_cold, beside test_code at tt); row test_settling.
   * - R6
     - The operating-point script took the last word of a line as the model and stripped ';' comments but not
       '$' ones, so it read '15.5', 'uA' or 'VDSAT' as the model of 22 devices (every tail of the limiter, the
       bias diode of the limiter and the buffer's pair, tail and diode), and the row saturation never probed them.
     - moderate
     - The parser strips both comment forms and joins continuation lines. The op bench is now a command bench
       that writes its deck at run time from the netlist that signoff gives, so the drawn cells are probed by
       their extracted device names (one line per finger). 345 devices are probed on the schematic and 560
       with the limiter's cells extracted, at tt.
     - Row saturation (every corner, extracted); tests/test_operating_points.py checks that every transistor
       line of circuits/ yields its kit model and is probed, and that an extracted cell replaces its
       schematic.
   * - R7
     - After power-up, and after TEST_EN falls, the loop has to bring its integrator to its working level with
       data flowing, and no run showed how long that takes.
     - minor
     - Cint's lower plate sits near the working level, a clamp brings the fold sources' gate line down at
       power-up, and test mode keeps the amplifier biased with its inputs tied and holds vint at the
       replica's level, so that the loop restarts where test mode leaves it. Offset
       settled 9.4 us after TEST_EN falls at tt (10.5 us before), 6.0 us after power-up; bits after 2 ns
       and 1.5 us (design notes, section Acquisition).
     - Benches acquisition_power_up and acquisition_test_en at tt and ss_hot, outside CI, with no row.
   * - R8
     - The README's two commands did not set up a fresh machine: ``make cosim eye`` stopped in the eye plot
       for want of matplotlib, and ``make test`` needed pytest, numpy and scipy, which only the CI script
       installed.
     - minor
     - A make prerequisite installs the pinned packages of requirements.txt with pip, once for each change of
       that file, before the eye plot, the unit tests and the sign-off run. The CI script installs the system
       packages and calls ``make test``, which installs the Python packages itself.
     - .ci/run on a clean clone with an empty HOME.
   * - R9
     - The specification says that each active-feedback cell reaches more gain-bandwidth than a
       resistively loaded pair, and no run compared them. With Gm2 at 8/0.25 um (gm/ID 9.4) the extracted
       cell reached 8.2 GHz against 9.6 GHz for the best pair on the same tail current, output level and
       load (ratio 0.86 at tt).
     - serious
     - Gm2 is 16/0.15 um at gm/ID 13.6, which lifts Gm2 / C2, the term that limited the cell. The cell
       gain rose by 1.4 dB and its bandwidth by 13% (design notes, section Gain-bandwidth against a
       resistively loaded pair).
     - Row gbw_advantage (every corner, extracted; 1.11, 1.10 and 1.05 at tt, ss_hot and ff_cold);
       tests/test_gbw_advantage.py. At the hot crossings with low resistors, outside the sign-off corners, the
       ratio is 0.89 and 0.82 (``make crossings``, design notes, section Crossings).
