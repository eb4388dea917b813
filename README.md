# Dowel-light receiver front end

Dowel-light is the optical receiver front end of a photonic chip-to-chip link in SKY130. It turns the current of
a 200 fF photodiode into a limited differential CML signal at 1 Gb/s for an on-chip CDR. A shunt-feedback TIA and
its matched dummy feed three active-feedback limiting cells and a CML buffer, an integrating offset loop cancels
the mean photocurrent and the offset, and a test mode reads the offset with no light through a 6-bit current
DAC, a StrongARM latch and a search controller in SystemVerilog.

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
on a clean clone of commit 6b90100 on 2026-12-23 (27 minutes for the whole CI script on 8 cores, with an
empty HOME). In every bench of that run the gain cell and its tail bias are extracted from their drawn layout
(capacitance only), and every other block is transistors with estimated wire loads. "Extracted" below means
that limiter. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 100 C, high res and cap) and ff_cold (1.89 V,
0 C, low res and cap). Each value is the worst over the corners the row names. The run ends SIGNOFF PASS,
and `signoff/pending` is empty.

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| function_typical (bits correct) | 254 | 254 | tt | extracted, bench eye |
| function (bits correct) | 254 | 254 | every corner | extracted, bench eye |
| transimpedance | at least 80 dBOhm | 99.2 dBOhm | ff_cold | extracted, bench ac |
| bandwidth | at least 700 MHz | 1262 MHz | ss_hot | extracted, bench ac |
| lf_cutoff | at most 1 MHz | 0.54 MHz | tt | extracted, bench ac |
| noise | at most 0.7 uA rms | 0.31 uA rms | ss_hot | extracted, bench noise (.noise) |
| offset (30 seeds, 3 sigma) | within 2 uA | -0.02 to +0.03 uA | tt | extracted, bench offset |
| power | at most 30 mW | 13.1 mW | tt | extracted, bench eye |
| test_code | at most 1.5 uA | 0.25 uA | tt | extracted with the RTL, bench test_mode |
| test_code_mismatch (5 seeds) | at most 1.5 uA | 0.29 uA | tt | extracted with the RTL, bench test_mode |
| tia_stability | at least 45 deg | 68.4 deg | ss_hot | extracted, bench stability |
| gain_cell_stability | at most 1 dB | 0.01 dB | tt | extracted, bench stability |
| offset_loop_stability | at least 45 deg | 66.2 deg | ss_hot | extracted, bench stability |
| model_agreement | at most 10% | 2.7% | ss_hot | model against extracted, bench model |
| controller_bench (errors) | 0 | 0 | | RTL in Icarus, bench controller |
| controller_reset (unknown outputs) | 0 | 0 | | RTL in Icarus, bench controller |
| controller_setup | at least 0 ns | 1.67 ns | slow (ss_100C_1v60) | routed on sky130hd, bench controller_flow |
| controller_hold | at least 0 ns | 0.19 ns | fast (ff_n40C_1v95) | routed on sky130hd, bench controller_flow |
| controller_routing (violations) | 0 | 0 | | routed on sky130hd, bench controller_flow |
| jitter (stretch) | at most 0.1 UI | 0.010 UI | ff_cold | extracted, bench eye |
| sensitivity (stretch) | at most 15 uApp | 4.85 uApp | ff_cold | model, bench model (PRBS7) |

The project's own rows, from its design review, are in the same run:

| Row | Limit | Value | Corner | From |
|---|---|---|---|---|
| latch_decision (wrong decisions at plus and minus 1 mV) | 0 | 0 | every corner | schematic, bench latch |
| test_code_corners (whole receiver in test mode) | at most 1.5 uA | 0.25 uA | ss_hot, ff_cold | extracted with the RTL, bench test_mode |
| test_settling (every decision of the search against settled) | at most 0.1 uA | 0.028 uA | ss_hot | extracted with the RTL, bench test_mode |
| saturation (conducting devices within 50 mV of VDSAT) | 0 | 0 | every corner | extracted, bench op |
| open_loop_offset (30 seeds, 3 sigma) | within 15.5 uA | -6.1 to +6.5 uA | tt | extracted, bench open_loop |
| level_shift_match (30 seeds, sigma) | at most 2.8 mV | 2.5 mV | tt | extracted, bench open_loop |
| loop_range (mean input from -10 to +30 uA) | at most 2 uA | 0.053 uA | ff_cold | extracted, bench loop_range |
| offset_under_data (30 seeds, 3 sigma, under PRBS7) | within 2 uA | -0.55 to +0.70 uA | tt | extracted, bench offset_under_data |
| gbw_advantage (cell's gain-bandwidth over the best resistively loaded pair's) | at least 1 | 1.05 | ff_cold | extracted cell, bench gbw_advantage |
| model_bandwidth | at least 700 MHz | 1296 MHz | ss_hot | model, bench model |

The planted faults are all caught in the same CI run: the error amplifier's inputs swapped (row
offset_loop_stability), the TIA feedback resistor drawn at a quarter of its width (row model_bandwidth,
through the model), and a trial bit kept on the wrong decision in the controller (row controller_bench).
The drawn cells have their own run, `signoff run signoff/gain_cell.toml`, in the same CI script: DRC in KLayout
and Magic, LVS, extraction and the row gain_cell_stability on the extracted cell all pass, the planted missing
contact fails LVS as it must, and the run ends SIGNOFF PASS. The gain cell covers 1209 um^2 and its tail bias
218 um^2. The routed controller is 123 cells (966 um^2 of cells) on a 60 by 60 um die.

![Eye at tt](doc/eye_tt.png)

The eye above is the tt run of the bench eye in the same sign-off run (extracted): two PRBS7 periods at
1 Gb/s and 20 uApp, folded after the latency found by correlation. Acquisition after power-up and after
TEST_EN falls was measured outside CI, at tt with the present cell (design notes, section Acquisition): with
data flowing, the offset settles within 0.1 uA 6.2 us after power-up and 12.4 us after TEST_EN falls, and the
bits are right after 1.5 us and 2 ns. With the gain cell's first Gm2 the same runs gave 6.0 and 9.4 us at tt,
and 6.4 and 12.6 us at ss_hot, which has not been rerun.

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

Pass the tests (unit tests, the short RTL run, then the whole sign-off runs of the drawn cells and of the
receiver, and the open items):

    make test

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list; `make test` fails on SIGNOFF FAIL or ERROR.

Other targets: `make layout` draws the gain cell, its tail bias and the limiting amplifier into `build/gds/`
(also part of `make test`), `make layout-png` renders `doc/limiting_amp_layout.png` and `doc/gain_cell_layout.png`, `make sizing` writes the gm/ID tables into
`build/sizing/`, `make operating-points` rewrites `doc/operating_points.rst`, `make generated` rewrites the
generated decks and the PRBS7 sources. `make bathtubs` draws the model's bathtubs (`doc/bathtubs.png`),
`make gbw-plot` the gain cell beside the best resistively loaded pair (`doc/gain_cell_vs_pair.png`),
`make controller-bench` and `make controller-flow` run the controller's Icarus bench and its OpenROAD flow,
`make test-mode-code` sweeps the test-mode reading against an injected offset, and `make datasheet-rows` and
`make datasheet-curves` rewrite the datasheet's table and curves from a sign-off run (`make datasheet` does
all three). `make crossings` runs the crossings of `benches/crossings.toml`, and the limiter's own checks at the
sign-off corners too.
