# Dowel-light receiver front end

Dowel-light is the optical receiver front end of a photonic chip-to-chip link in SKY130. It turns the current of
a 200 fF photodiode into a limited differential CML signal at 1 Gb/s for an on-chip CDR. A shunt-feedback TIA and
its matched dummy feed three active-feedback limiting cells and a CML buffer, an integrating offset loop cancels
the mean photocurrent and the offset, and a test mode reads the offset with no light through a 6-bit current
DAC, a StrongARM latch and a search controller in SystemVerilog. A second top cell of the same IP runs at
2 Gb/s with four limiting cells and adds a loss-of-signal output, LOS (section 2 Gb/s variant).

```
           +-----+   +----+   +--------+   +--------+   +--------+   +--------+
 IN -------| TIA |---| LS |---|        |   |        |   |        |   |  CML   |--+-- OUTP / OUTN
   |       +-----+   +----+   | gain   |---| gain   |---| gain   |---| buffer |  |   (100 fF each)
   |       +-----+   +----+   | cell 1 |   | cell 2 |   | cell 3 |   +--------+  +-- StrongARM -- COMP
   |  +----|dummy|---| LS |---|        |   |        |   |        |               |      ^ TCK
   |  |    +-----+   +----+   +--------+   +--------+   +--------+               |
   +--+---<-- sinks <-- integrating error amplifier <-- low-pass <-----------------+
   +--+---<-- 6-bit DAC <-- D[5:0] <-- offset_search (SV) <-- COMP, TCK, TEST_EN, RST_N --> SDO, DONE
```

## Results

Every figure below comes from one whole run, `signoff run signoff/receiver.toml` as `.ci/run` starts it, made
on a clean clone of commit dc8d849 on 2026-12-24, with an empty HOME. Every figure of this receiver is the same
as in the CI run of commit 8d3de7a, before the 2 Gb/s variant was added. In every bench of that run the limiting amplifier (its three gain cells, their tail bias
and the wiring between them) is extracted from its drawn layout (capacitance only), and every other block is
transistors with estimated wire loads. "Extracted" below means that limiter. Corners are tt (1.8 V, 27 C),
ss_hot (1.71 V, 100 C, high res and cap) and ff_cold (1.89 V, 0 C, low res and cap). Each value is the worst
over the corners the row names. The run ends SIGNOFF PASS. `signoff/pending` holds one row, of the 2 Gb/s
variant.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_typical (bits correct) | 254 | 254 | tt | extracted, bench eye |
| function (bits correct) | 254 | 254 | every corner | extracted, bench eye |
| transimpedance | at least 80 dBOhm | 104.2 dBOhm | ff_cold | extracted, bench ac |
| bandwidth | at least 700 MHz | 1368 MHz | ss_hot | extracted, bench ac |
| lf_cutoff | at most 1 MHz | 0.79 MHz | ff_cold | extracted, bench ac |
| noise | at most 0.7 uA rms | 0.34 uA rms | ss_hot | extracted, bench noise (.noise) |
| offset (30 seeds, 3 sigma) | within 2 uA | -0.02 to +0.02 uA | tt | extracted, bench offset |
| power | at most 30 mW | 13.5 mW | tt | extracted, bench eye |
| test_code | at most 1.5 uA | 0.25 uA | tt | extracted with the RTL, bench test_mode |
| test_code_mismatch (5 seeds) | at most 1.5 uA | 0.30 uA | tt | extracted with the RTL, bench test_mode |
| tia_stability | at least 45 deg | 67.2 deg | ss_hot | extracted, bench stability |
| gain_cell_stability | at most 1 dB | 0.16 dB | ff_cold | extracted, bench stability |
| offset_loop_stability | at least 45 deg | 70.7 deg | ff_cold | extracted, bench stability |
| model_agreement | at most 10% | 4.1% | ss_hot | model against extracted, bench model |
| controller_bench (errors) | 0 | 0 | | RTL in Icarus, bench controller |
| controller_reset (unknown outputs) | 0 | 0 | | RTL in Icarus, bench controller |
| controller_setup | at least 0 ns | 1.67 ns | slow (ss_100C_1v60) | routed on sky130hd, bench controller_flow |
| controller_hold | at least 0 ns | 0.19 ns | fast (ff_n40C_1v95) | routed on sky130hd, bench controller_flow |
| controller_routing (violations) | 0 | 0 | | routed on sky130hd, bench controller_flow |
| jitter (stretch) | at most 0.1 UI | 0.012 UI | ff_cold | extracted, bench eye, from the operating point |
| sensitivity (stretch) | at most 15 uApp | 12.6 uApp | ff_cold | model, bench model (worse of PRBS7 and PRBS15, threshold 2 uA off centre) |

The project's own rows, from its design review, are in the same run:

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| latch_decision (wrong decisions at plus and minus 1 mV) | 0 | 0 | every corner | schematic, bench latch |
| test_code_corners (whole receiver in test mode) | at most 1.5 uA | 0.25 uA | ss_hot, ff_cold | extracted with the RTL, bench test_mode |
| test_settling (every decision of the search against settled) | at most 0.1 uA | 0.030 uA | ss_hot | extracted with the RTL, bench test_mode |
| saturation (devices above 1 nA within 50 mV of VDSAT, means of 10, -10 and 30 uA) | 0 | 0 | every corner | extracted, bench op |
| limiter_startup (after a 1 us supply ramp, to 1% of the operating current) | at most 1 us | 0.0005 us | every corner | extracted, bench limiter_startup |
| open_loop_offset (30 seeds, 3 sigma) | within 15.5 uA | -7.1 to +6.7 uA | tt | extracted, bench open_loop |
| level_shift_match (30 seeds, sigma) | at most 2.8 mV | 2.5 mV | tt | extracted, bench open_loop |
| loop_range (mean input from -10 to +30 uA, through the gain under data) | at most 2 uA | 1.37 uA | ff_cold | extracted, bench loop_range |
| offset_under_data (30 seeds, 3 sigma, under PRBS7, its own mean included) | within 2 uA | -1.46 to +0.63 uA | tt | extracted, bench offset_under_data |
| gbw_advantage (cell's gain-bandwidth over the best resistively loaded pair's) | at least 1 | 1.32 | ss_hot | extracted cell, bench gbw_advantage |
| model_bandwidth | at least 700 MHz | 1424 MHz | ss_hot | model, bench model |

The planted faults are all caught in the same CI run: the error amplifier's inputs swapped (row
offset_loop_stability), the TIA feedback resistor drawn at a quarter of its width (row model_bandwidth,
through the model), and a trial bit kept on the wrong decision in the controller (row controller_bench).
The drawn blocks have their own runs in the same CI script, and both end SIGNOFF PASS: `signoff run
signoff/gain_cell.toml` (the gain cell and its tail bias alone: DRC in KLayout and Magic, LVS, extraction, the
row gain_cell_stability on the extracted cell, and the planted missing contact, which fails LVS as it must) and
`signoff run signoff/limiting_amp.toml` (the same checks on the assembly, and the project's row limiter_gain,
at least 30 dB: 36.7 dB at ff_cold, extracted). The limiting amplifier covers 4264 um^2, of which each gain cell
1056 um^2 and the tail bias 880 um^2. The routed controller is 123 cells (966 um^2 of cells) on a 60 by 60 um
die.

![Eye at tt](doc/eye_tt.png)

The eye above is the tt run of the bench eye in the same sign-off run (extracted): two PRBS7 periods at
1 Gb/s and 20 uApp, folded after the latency found by correlation. At the four crossings of the operating range
(`make crossings` at commit 263767f, outside CI) every row that those benches carry holds, each gain cell
stays within 0.43 dB of its tt gain, and the chain still limits at 5 uApp (design notes, section Crossings).
Acquisition was measured outside CI at tt with the present design (`signoff sim signoff/receiver.toml
acquisition_power_up acquisition_test_en --corner tt` at commit 4f9079e, extracted): with data flowing, the
offset settles within 0.1 uA 5.2 us after power-up and 11.9 us after TEST_EN falls, and the bits are right
after 1.5 us and 2 ns. ss_hot was not rerun.

## 2 Gb/s variant

`circuits/receiver_2g.sp` has the 1 Gb/s receiver's pins and test mode, plus LOS (CMOS, 10 fF load, high
while the input amplitude is below the assert level, held high while TEST_EN is high). It uses the drawn
gain cell four times, a TIA with R_T near 1.23 kOhm, an offset loop with a weaker error amplifier, and a
loss-of-signal detector on the second cell's outputs. Its rows are the project's own, in
`signoff/receiver_2g.toml`, at the same three corners. Every figure below comes from the CI run of commit
dc8d849 (`signoff run signoff/receiver_2g.toml`), in which every bench simulates the four-cell limiter
extracted from its drawing ("extracted" below) and the other blocks as transistors with estimated wire loads.
The run ends SIGNOFF OPEN, with one row on the pending list.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_2g (bits correct, PRBS7 at 2 Gb/s) | 254 | 254 | every corner | extracted, bench eye |
| transimpedance_2g | at least 80 dBOhm | 109.6 dBOhm | ff_cold | extracted, bench ac |
| bandwidth_2g | at least 1.4 GHz | 1683 MHz | ss_hot | extracted, bench ac |
| lf_cutoff_2g | at most 1 MHz | 0.77 MHz | ff_cold | extracted, bench ac |
| noise_2g (1 MHz to 4 GHz) | at most 0.7 uA rms | 0.57 uA rms | tt | extracted, bench noise (.noise) |
| offset_2g (30 seeds, 3 sigma) | within 2 uA | -0.05 to +0.05 uA | tt | extracted, bench offset |
| power_2g | at most 30 mW | 16.2 mW | tt | extracted, bench eye |
| jitter_2g | at most 0.1 UI | 0.021 UI | tt | extracted, bench eye, from the operating point |
| tia_stability_2g | at least 45 deg | 61.5 deg | ss_hot | extracted, bench stability |
| gain_cell_stability_2g (each of the four cells in place) | at most 1 dB | 0.17 dB | ff_cold | extracted, bench stability |
| offset_loop_stability_2g | at least 45 deg | 76.2 deg | ff_cold | extracted, bench stability |
| test_code_2g | at most 1.5 uA | 0.25 uA | tt | extracted with the RTL, bench test_mode |
| los_assert | 4 to 12 uApp | 7.72 to 9.37 uApp | every corner | extracted, bench los_threshold |
| los_deassert | at most 16 uApp | 12.3 uApp | ff_cold | extracted, bench los_threshold |
| los_hysteresis | 1.5 to 6 dB | 2.36 to 3.01 dB | every corner | extracted, bench los_threshold |
| los_assert_spread (30 seeds, 3 sigma) | 4 to 12 uApp | not met: 3.42 to 11.42 uApp over 28 seeds, no value in 2 | tt | extracted, bench los_assert (pending) |
| los_time (dark to 20 uApp and back) | at most 10 us | 0.50 us | ff_cold | extracted, bench los_step |
| los_hold (runs of 72 identical bits) | 0 transitions | 0 | every corner | extracted, bench los_step |
| model_agreement_2g | at most 10% | 2.7% | ss_hot | model against extracted, bench model |
| sensitivity_2g | at most 15 uApp | 14.7 uApp | ff_cold | model, bench model |

The thresholds are read from amplitude ramps about the 10 uA working mean. los_assert_spread is open: over
30 mismatch seeds at tt the assert level spreads by 18% at 1 sigma, and in two seeds LOS never falls at
16 uApp, because the detector's threshold sits only about 27 mV above its rectifier's rest level against a
few millivolts of offset. The design notes (section Loss-of-signal detector) record the four attempts. The
planted fault of the detector, its hysteresis currents left out, fails los_hysteresis in the same run, and the
earlier faults are caught by their rows there too. `signoff run signoff/limiting_amp_2g.toml` checks the drawn four-cell limiter
(DRC in KLayout and Magic, LVS with a planted shorted sense via, extraction, and the project's row
limiter_gain_2g, at least 40 dB: 49.0 dB at ff_cold, extracted) and ends SIGNOFF PASS. It covers 5374 um^2.

![Eye at 2 Gb/s, tt](doc/eye_2g_tt.png)

The eye above is the tt run of the bench eye of the 2 Gb/s receiver in the same CI run (extracted). The
variant's rows at the four crossings, its acquisition (measured at tt only, with the detector's first design)
and its LOS curve are in the design notes and the datasheet.

The whole CI script took 39 minutes 15 seconds on 8 cores for both receivers together (250 CPU-minutes),
more than the 30 minutes that it should take. The heaviest bench is los_assert, 30 seeds of 0.38 us of
2 Gb/s data each, about 53 CPU-minutes by its run folders' file times (an estimate); a microsecond of 2 Gb/s
data in the whole receiver costs about 150 to 180 s of CPU on this machine.

## Documents

The IP as a user needs it (pins, conditions, every row at each corner, test mode, acquisition and the main
curves) is in `doc/datasheet.rst`. The design and its failures are in `doc/design_notes.rst`, the review
findings in `doc/design_review.rst`, and the operating point of every transistor in `doc/operating_points.rst`.

## Test mode

The tester reads the offset with no light on the photodiode. TCK runs at 5 MHz with a 50% duty cycle. A
faster clock leaves the chain unsettled at the latch decisions (design notes, section Settling and the test
clock).

| Step | Pins |
|---|---|
| 1 | Hold RST_N and TCK low, and raise TEST_EN. |
| 2 | Release RST_N 10 ns or more later, with TCK still low. |
| 3 | Give 14 TCK periods of 200 ns, the first rising edge 120 ns or more after RST_N. |
| 4 | Sample SDO on the falling edges after rising edges 8 to 13, MSB first, as the signed code c. |
| 5 | Check that DONE is high after edge 13. A part whose DONE is low fails, whatever SDO gave. |

The offset is 0.5 (c + 0.5) uA, referred to the photocurrent. Step 5 is required: a search that did not run
(TEST_EN never raised, or RST_N held low) leaves SDO low, which reads c = 0 as from a good part, and only DONE
low shows it. The bench test_mode runs exactly these steps on the whole receiver, starting from normal operation.

## Use

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45, Icarus Verilog,
Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.
The pinned Python packages of `requirements.txt` are installed with pip by each of the two commands below,
once for each change of that file.

Simulate the whole receiver at typical and write its eye plot to `build/eye_tt.png`:

    make cosim eye

Pass the tests (unit tests, the short RTL run, then the whole sign-off runs of the drawn cells and of both
receivers, one after another, and the open items):

    make test

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list; `make test` fails on SIGNOFF FAIL or ERROR.

Other targets: `make eye-2g` simulates the 2 Gb/s receiver at typical and writes its eye to
`build/eye_2g_tt.png`, `make layout` draws the gain cell, the tail biases and both limiting amplifiers (three cells, and
the 2 Gb/s variant's four) into `build/gds/` (also part of `make test`), `make layout-png` renders
`doc/limiting_amp_layout.png`, `doc/limiting_amp_2g_layout.png` and `doc/gain_cell_layout.png`, `make sizing` writes the gm/ID tables into
`build/sizing/`, `make operating-points` rewrites `doc/operating_points.rst`, `make generated` rewrites the
generated decks, the PRBS7 sources and the LOS benches' stimuli. `make bathtubs` draws the model's bathtubs (`doc/bathtubs.png`, and
`doc/bathtubs_2g.png` at 2 Gb/s through `make bathtubs-2g`),
`make gbw-plot` the gain cell beside the best resistively loaded pair (`doc/gain_cell_vs_pair.png`),
`make controller-bench` and `make controller-flow` run the controller's Icarus bench and its OpenROAD flow,
`make test-mode-code` sweeps the test-mode reading against an injected offset, and `make datasheet-rows` and
`make datasheet-curves` rewrite the datasheet's tables and curves from the sign-off runs of both receivers (`make datasheet` does
all three). `make crossings` runs the crossings of `benches/crossings.toml`, and the limiter's own checks at the
sign-off corners too.
