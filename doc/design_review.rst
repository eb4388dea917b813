Design review
=============

The plan of the receiver was reviewed before design work, by reviewers who had only the specification and the
plan, and the plan was fixed as below. A second reading of the plan later added R1 and R2, and a review of the
first landing R3 to R8, the comparison of the gain cell with a plain pair R9, and a review of the signed-off
receiver R10 to R21, and a reading of its documents R22. Each finding names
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
       and 1.5 us (design notes, section Acquisition). With the present limiter and loop, at tt only
       (commit 4f9079e): 11.9 and 5.2 us.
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
   * - R10
     - The limiter was drawn as one flat gain cell and a separate bias with no reference between them, so the
       three cells, the stage-to-stage wires on the 1.3 kOhm outputs and the VTAIL line existed only as 3 and
       20 fF estimates in the schematic, no DRC or LVS saw the assembly, and the cell's ports fell unevenly
       for a route between cells.
     - serious
     - ``limiting_amp`` is drawn as three references of the one gain cell and one of the bias, with straight
       2 um met2 routes at equal heights and with equal neighbours on the P and N sides, the VTAIL line in
       met2 and every port labelled on metal. The schematic lost its wire loads. The receiver lists the
       assembly with its layout, so every deck that instances it simulates it extracted.
     - ``signoff run signoff/limiting_amp.toml`` (DRC in KLayout and Magic, LVS, extraction, row
       limiter_gain); every row of the receiver on the extracted assembly; tests/test_layout.py.
   * - R11
     - One 3/0.5 um diode in a separate 3-finger diffusion set all 120 tail units, and its systematic ratio
       error against the 42-finger tail arrays was in neither the seeds nor the extraction.
     - moderate
     - Two diode-connected units on one VTAIL strip at the centre of each cell's tail array, with the tails
       ordered about them; the six units on the line take the 120 uA that the tail bias sources.
     - LVS of gain_cell and limiting_amp; tests/test_layout.py (tail order and device table against the
       schematic).
   * - R12
     - The end fingers of Gm1 and Gmf both belonged to one device beside single dummies, the input gate bars
       (650 to 730 Ohm) and the tail gate line (2.5 kOhm) were li1, and extraction was capacitance only.
     - minor
     - Gm1 runs BAABABBA and Gmf has two dummies at each end. Gm1's gate bars and the tail gate line are
       strapped in met2; straps on Gm2 and Gmf were tried and dropped, because they cost more capacitance
       than they saved resistance. With wire resistance extracted the cell loses 5% of its bandwidth at tt
       (2.962 against 2.807 GHz), where it lost 20% before.
     - Row gain_cell_stability (extracted cell); the cell bench with resistance extracted, once (design notes,
       section Layout of the limiting amplifier); the fault gain_cell_contact still fails LVS.
   * - R13
     - At ss_hot with a 30 uA mean the offset loop's output cascode was in triode (VDS 0.063 V against VDSAT
       0.075 V). The op bench probed only the 10 uA mean and devices above 100 nA, and loop_range divided
       its DC output by the small-signal transimpedance, reading 0.02 uA where the residual under data was
       about 0.6 uA.
     - moderate
     - Fold sources 28/7 um on 240 kOhm and a 340 kOhm cascode bias, which keep the cascode 0.096 V or more
       above VDSAT at every corner and crossing. The op bench solves the receiver at means of -10, 10 and
       30 uA and judges every device above 1 nA. loop_range refers its residual through the gain and the mean
       under data.
     - Rows saturation and loop_range (every corner); the op and loop_range benches at the crossings;
       tests/test_operating_points.py and tests/test_offset.py.
   * - R14
     - offset_under_data took the DC balance for the state under data, so PRBS7's 64 ones to 63 zeros (about
       -0.4 uA) were never seen, and it cost 118 of CI's 196 CPU-minutes.
     - minor
     - The mean output under data at the DC balance is taken into the residual, and the run settles 30 ns
       and steps at 40 ps (about 30 s of CPU a sample against 147 s). With the drawn limiter the corrected row
       then missed (-2.38 to +1.43 uA): the buffer switches fully under data, so its load mismatch stays in
       the mean that the loop holds. Its loads are now two 400 Ohm bodies a side (about 0.5% between sides,
       against 1.2%), and the row reads -1.49 to +0.63 uA.
     - Row offset_under_data (30 seeds at tt); tests/test_offset_under_data.py; design notes, section Offset
       budget under data.
   * - R15
     - The README, datasheet and design notes said that a search that did not run reads c = -32. With
       TEST_EN never raised, or RST_N held low, SDO stays low and the tester reads c = 0, the code of a good
       part; only DONE shows it.
     - moderate
     - The three documents corrected, and the check that DONE is high after edge 13 made a required step of
       the test procedure. The self-checking bench runs both cases and expects DAC, SDO and DONE low.
     - Row controller_bench (767 cases, errors = 0).
   * - R16
     - The bottom plates of the MIM capacitors were in no wire load, among them about 10 fF of the level
       shift's bypass on each TIA output.
     - minor
     - Metal3 plate estimates from the kit's area and fringe capacitance on every MIM node of a block that is
       still a schematic: 10 fF on each TIA output, 77 fF on the integrator's plate node and 3 fF on each
       decoupled bias line. The kit's cap_mim_m3_1 model carries no plate capacitance of its own.
     - Rows tia_stability, transimpedance, bandwidth and noise.
   * - R17
     - The model's tests still passed with the noise density times 4, the agreement error halved, or the
       closed-loop offset divided by (2 + T).
     - serious
     - Known-answer tests of the output noise (white noise through one pole), of the agreement figure in both
       orders and of the bench's figures on a generated run folder of known blocks. The offset code is
       removed (R19). Each test was checked against the planted mistakes in a scratch copy.
     - tests/test_model.py and tests/test_model_fit.py.
   * - R18
     - The sensitivity put the decision threshold at zero offset and was taken over PRBS7, which hides the
       baseline wander of the offset loop's 2.6 dB of peaking near 1.6 MHz (the worst bit kept 0.70 of its
       margin over PRBS15).
     - moderate
     - The row's figure is the worse of PRBS7 and PRBS15 with the threshold 2 uA off centre, the
       specification's residual offset, on either side. The loop's sense low-pass moved to 7 MHz and its
       integrating capacitor to 10.4 pF, which take the peak of 1/(1 + T) from 2.15 to 1.13 dB at tt.
     - Row sensitivity (stretch, model); rows offset_loop_stability and lf_cutoff; tests/test_model.py.
   * - R19
     - The model's offset used a copied 3.1 mV cell sigma and left out the TIA, the level shifts, the buffer and
       the loop amplifier (1.41 against about 2.1 uA at 1 sigma open loop), and only Gm2 limited in the
       limiting model.
     - moderate
     - The model gives no offset figures; the transistor benches open_loop, offset and offset_under_data
       measure the offset. Gm1 and Gmf limit at their own tails, taken from operating points of the chain at
       the same corner. The model's jitter is 81 to 86% of the eye bench's at the three corners.
     - Bench model; tests/test_model.py; design notes, section Deterministic jitter.
   * - R20
     - The tails took a fixed current from IBIAS, so at the hot crossings with low resistors each cell fell to
       about 9.6 dB (12.6 dB at the cold ones with high resistors), the chain stopped limiting at 5 uApp (111
       and 121 mV at the eye centre against 400 mV at ss_hot) and gbw_ratio fell to 0.89 and 0.82.
     - serious
     - The tail bias is a constant-gm reference on res_high_po, started by IREF, and the cell was resized for a
       faster node 1 (R1 0.69/2.3 um, tails 18, 18 and 4 units, Gmf 3/0.35 um). The extracted cell stays
       within 0.43 dB of its tt gain at every corner and crossing, the chain's least eye-centre output at
       5 uApp is at least 76% of that at 20 uApp, and gbw_ratio lies between 1.16 and 1.51 (1.35 at tt).
     - ``make crossings`` at commit 263767f (design notes, section Crossings); rows gbw_advantage and
       limiter_startup (every corner); row gain_cell_stability.
   * - R21
     - level_shift_match reads 2.54 mV against 2.8 mV, on resistors that are not drawn yet.
     - minor
     - None yet: the interleaved resistors with end dummies come with the level shift's layout.
     - Row level_shift_match (30 seeds at tt).
   * - R22
     - The jitter rows were tabled without their start at the operating point, and the LOS text gave a
       ramp correction (40 ns, 0.35 dB) that held amplitudes contradict.
     - moderate
     - Conditions stated, figures withdrawn.
     - Datasheet: Performance, Loss of signal.
