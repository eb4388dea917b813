Dowel-light receiver front end
==============================

Dowel-light is the optical receiver front end of a photonic chip-to-chip link in SKY130. It takes the current
of a 200 fF photodiode and drives a limited differential CML signal at 1 Gb/s into an on-chip CDR. A
shunt-feedback TIA and its matched dummy give a pseudo-differential signal, which a level shift lifts into
three active-feedback limiting cells and a CML buffer. An integrating offset loop senses the outputs and
cancels the mean photocurrent and the offset at the TIA inputs, so the receiver needs no trim in normal
operation. In test mode the loop is opened and a 6-bit current DAC, a StrongARM latch and a search
controller read the receiver's offset with no light, for a production tester.

A second top cell of the same IP runs at 2 Gb/s with a fourth gain cell, and adds a loss-of-signal output
(section 2 Gb/s variant). The sections before it describe the 1 Gb/s receiver.

Pins
----

The IP is the analog receiver (``circuits/receiver.sp``) and its test controller ``offset_search``
(``rtl/offset_search.sv``). Levels are at tt unless noted.

=========  =========  ===============================  ====================================================
Pin        Direction  Level                            Function
=========  =========  ===============================  ====================================================
VDD        supply     1.71 to 1.89 V                   one supply for the analog blocks and the controller
VSS        supply     0 V                              ground
IN         in         about 0.82 V                     photodiode anode, photocurrent flows into the pin
OUTP       out        CML, high at VDD, 0.4 V swing    limited output to the CDR, rises with the light
OUTN       out        CML, high at VDD, 0.4 V swing    complement of OUTP
IBIAS      in         20 uA into the pin               reference of every bias current and of the DAC step
TEST_EN    in         1.8 V CMOS                       low in normal operation, high opens the loop and
                                                       enables the DAC, the latch and the controller
TCK        in         1.8 V CMOS                       5 MHz test clock, held low in normal operation
RST_N      in         1.8 V CMOS                       controller reset, active low
SDO        out        1.8 V CMOS                       offset code, MSB first
DONE       out        1.8 V CMOS                       high when the code has been shifted out
=========  =========  ===============================  ====================================================

Inside the IP the controller drives the DAC code on D5 to D0 of the receiver and reads the latch on COMP.
These nets are ports of ``circuits/receiver.sp`` only so that the benches can attach the controller model.

Operating conditions
--------------------

=========================  ===========================================================================
Condition                  Value
=========================  ===========================================================================
Supply                     1.71 to 1.89 V
Temperature                0 to 100 C
Bias current               20 uA into IBIAS, from a source with 10 MOhm in parallel
Photodiode                 200 fF, joined to IN through a 20 Ohm and 50 fF pad
Photocurrent               10 uA mean, 20 uApp, NRZ at 1 Gb/s with 30 ps edges
Output load                100 fF on each of OUTP and OUTN
Test clock                 5 MHz, 50% duty cycle, in test mode only
=========================  ===========================================================================

The corners of the figures below are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 100 C, high resistors and MIM) and
ff_cold (ff, 1.89 V, 0 C, low resistors and MIM).

Performance
-----------

The table holds every row of the specification and every row of the project's own, with its limit, the
value at each corner and the worst over the corners that the row names. Source says which netlist made the
figure. "Schematic with limiting_amp extracted" means that the drawn limiting amplifier (its three gain cells,
their tail bias and the wiring between them) was simulated from its layout (capacitance only), and every other
block as transistors with estimated wire loads. "Schematic with gain_cell and la_bias extracted" marks the
benches that place the gain cell and its bias alone. Rows of the model say model. A row whose bench does not exist yet reads not built, and a row
listed as open in ``signoff/pending`` reads pending.

.. include:: datasheet_rows.rst

The jitter rows are read from the DC operating point over the first two pattern periods, before the offset
loop settles under data. Once it has settled, the residual offset under data (row offset_under_data) moves the
decision threshold and splits the rising and falling crossings, so the jitter in steady operation is larger.
No bench of the project measures it.

The table is written by ``doc/datasheet_table.py`` from the ``spec/values.csv`` and ``spec/table.md`` of a
sign-off run. To write it again from another run, for example the last CI run in ``build/signoff/receiver``:

.. code-block:: sh

   make datasheet-rows DATASHEET_RUN=build/signoff/receiver \
     DATASHEET_NAME="the CI run of commit $(git rev-parse --short HEAD)"

Noise is an estimate from ``.noise``, because ngspice has no noise in transient analyses. The noise row
divides the output noise from 1 MHz to 2 GHz by the midband transimpedance.

Power
-----

The bench eye of the CI run of commit dc8d849 (schematic with limiting_amp extracted) printed the mean
supply power while receiving PRBS7 at 20 uApp:

=========  =========  ================
Corner     Power      Supply current
=========  =========  ================
tt         13.5 mW    7.48 mA
ss_hot     12.8 mW    7.48 mA
ff_cold    15.0 mW    7.92 mA
=========  =========  ================

The limiter's tails follow its load resistors and temperature, so its share of the current moves over the
corners: the three cells' tails take 2.4 mA at tt and from 2.0 to 3.1 mA over the corners and crossings
(bench cell_op, ``make crossings`` at commit 263767f).

Only the value at tt is a row of the specification (at most 30 mW).

Main curves
-----------

.. image:: transimpedance.png
   :alt: Differential transimpedance against frequency at tt, ss_hot and ff_cold

Differential transimpedance against frequency with the offset loop closed at the 10 uA mean, at tt, ss_hot
and ff_cold (bench ac of the CI run of commit dc8d849, schematic with limiting_amp extracted).
The lower corner is the offset loop's crossing and the upper one the chain's bandwidth. The dashed line is
the specification's 80 dBOhm.

.. image:: eye_tt.png
   :alt: Eye of OUTP - OUTN at tt

Eye of OUTP - OUTN at tt, two PRBS7 periods at 1 Gb/s and 20 uApp folded after the latency found by
correlation (bench eye of the CI run of commit 8d3de7a, schematic with limiting_amp extracted,
``python3 -m dowel.eyeplot``).

.. image:: input_noise.png
   :alt: Input-referred noise density against frequency at tt and ss_hot

Input-referred noise density, the output noise density of ``.noise`` over the magnitude of the
transimpedance at each frequency, from 1 MHz to 2 GHz at tt and ss_hot (bench noise of the CI run of
commit dc8d849, schematic with limiting_amp extracted). The density is near 6.2 to 6.5 pA/rtHz from 100
to 300 MHz and rises towards both ends of the band.

.. image:: bathtubs.png
   :alt: BER bathtubs and sensitivity from the model

BER bathtubs and the sensitivity at a BER of 1e-12, drawn by the Python model over whole PRBS7 and PRBS15
periods at tt, ss_hot and ff_cold, with the noise density of ``.noise`` and the model's ISI (model, its
parameters fitted from the bench model's block runs with limiting_amp extracted; ``make bathtubs`` at commit
8d3de7a). With the threshold at the centre the sensitivity over PRBS15 is 6.0, 5.7 and 6.6 uApp at tt,
ss_hot and ff_cold, and the eye at 20 uApp is open over 0.86 UI or more at a BER of 1e-12. The row
sensitivity takes the worse of PRBS7 and PRBS15 with the threshold 2 uA off centre, the specification's
residual offset, on either side: 11.6, 11.1 and 12.6 uApp. The figure is made by ``make bathtubs``,
not by ``make datasheet``.

.. image:: gain_cell_vs_pair.png
   :alt: Response of the gain cell beside the best resistively loaded pair

Response of one active-feedback gain cell beside the best resistively loaded pair on the same tail current,
at the same output level and with the same load, at tt (bench gbw_advantage, ``make gbw-plot`` at commit
8d3de7a, gain cell and its bias extracted, pairs on their schematic with 8 fF of wiring on each output). The
cell's gain-bandwidth is 1.35 times the pair's at tt. The figure is made by ``make gbw-plot``, not by
``make datasheet``.

The curves of transimpedance and noise are made by ``make datasheet-curves`` from a named run folder
(``DATASHEET_RUN`` and ``DATASHEET_NAME`` as above), and every plot prints the name of its run under it.
``make datasheet`` writes the table, these two curves and the test-mode curve below in one go.

Acquisition
-----------

The offset loop needs no calibration, but it takes some microseconds to settle after the supply comes up and
after TEST_EN falls. The figures below come from the benches acquisition_power_up and acquisition_test_en, run
outside CI with ``signoff sim signoff/receiver.toml acquisition_power_up acquisition_test_en --corner
tt,ss_hot`` on the nominal part (schematic with gain_cell and la_bias extracted), at commit 4d2848a with the
gain cell's first Gm2 (8/0.25 um). With the present limiter and offset loop they were rerun at tt only
(commit 4f9079e, schematic with limiting_amp extracted): the offset then settles 5.2 us after power-up and
11.9 us after TEST_EN falls, with the bits right after 1.49 us and 2 ns. The table gives the first runs. Both run the whole receiver
for 25 us with PRBS7 at 20 uApp. The first ramps the supply from 0 in 1 us with every capacitor empty, and the
second starts in test mode and lowers TEST_EN at 10 ns. Bits are settled from the first bit after which none
is wrong, and the offset is settled once the mean output of every later pattern period stays within 0.1 uA of
its final value, referred to the input.

=====================================  ========  ========
Time after the event (us)              tt        ss_hot
=====================================  ========  ========
Power-up, bits settled                 1.49      1.58
Power-up, offset settled               6.0       6.4
TEST_EN falls, bits settled            0.002     0.002
TEST_EN falls, offset settled          9.4       12.6
=====================================  ========  ========

Note that the data are right long before the offset has settled, because the offset left to remove is a
small part of the 20 uApp eye. A part with mismatch also has to remove its own offset after test mode,
because test mode holds the integrator at the nominal level. For a 5 uA open-loop offset (3 sigma of the row
open_loop_offset) the loop's time constant under data gives about 14 us at tt and 20 us at ss_hot. This is
an estimate from the fitted time constant, not a run.

Test mode
---------

The tester reads the receiver's offset with no light on the photodiode. TCK runs at 5 MHz with a 50% duty
cycle. A faster clock leaves the level shift's slow settling tail in the latch decisions, which the row
test_settling would catch. The procedure starts from normal operation:

====  ======================================================================================================
Step  Pins
====  ======================================================================================================
1     Hold RST_N and TCK low, and raise TEST_EN.
2     Release RST_N 10 ns or more later, with TCK still low.
3     Give 14 TCK periods of 200 ns, the first rising edge 120 ns or more after RST_N.
4     Sample SDO on the falling edges after rising edges 8 to 13, MSB first, as the signed code c.
5     Check that DONE is high after edge 13. A part whose DONE is low fails, whatever SDO gave.
6     Lower TEST_EN to return to normal operation (see Acquisition).
====  ======================================================================================================

The whole search takes 2.8 us of TCK. The controller loads the mid code on the first rising edge and decides
one DAC bit on each of the next six, and the latch decides on each falling edge. The DAC adds 0.5 c uA of
differential input current, from -16 to +15.5 uA.

The offset is read as 0.5 (c + 0.5) uA, referred to the photocurrent. It is the input current at which OUTP
and OUTN cross with the DAC at mid code, and it is read to within a quarter of a step (0.25 uA) for a part
that settles in time. For example, a part that needs +3.3 uA at its input to balance returns c = 6 and reads
3.25 uA. A part whose offset lies below -15.5 uA reads c = -32. A search that did not run (TEST_EN never
raised, or RST_N held low through the clocks) leaves SDO low, which reads c = 0 as from a good part, so the
check of DONE in step 5 is part of the reading.

.. image:: test_mode_code.png
   :alt: Test-mode reading against the open-loop offset at tt

Reading of the search against the part's open-loop offset at tt, over 41 offsets from -14 to +14 uA injected
at the photodiode node (``make test-mode-code``: ``signoff sim benches/datasheet.toml test_mode_sweep
--corner tt`` at commit 4f9079e, schematic with limiting_amp extracted,
controller as its Verilator model). The deck is the bench test_mode with one more current source, and the open-loop offset of each point
comes from that bench's own DC sweep. The lower plot gives the reading minus the offset against the
quantisation of plus and minus 0.25 uA and the specification's 1.5 uA.

The error reaches at most 0.450 uA (at +13.3 uA), and it grows with the offset, because the DAC's step is
slightly below its nominal 0.5 uA. In the same sweep at commit fc210bf, with the gain cell's first Gm2, an ideal
search with a step of 0.4875 to 0.4925 uA returned the same code as the part at 37 to 39 of the 41 points,
against 29 with a step of exactly 0.5 uA, so the step is about 2% small at tt. The DAC's own bench compares each unit with the DAC's reference current (0.22% at tt), so the rest lies
between IBIAS and that reference, which we have not separated further. The sweep was run at tt only.

Layout
------

The limiting amplifier is drawn with gdstk (``layout/limiting_amp.py``, ``make layout``): three references of
the one gain cell and one of the tail bias, with straight routes of equal length between the stages and the
tail gate line along the bottom. The areas are those of the GDS bounding boxes, from ``signoff run
signoff/gain_cell.toml`` and ``signoff run signoff/limiting_amp.toml`` at commit 263767f (figures
CELL.area_um2):

============  ================  ==========
Cell          Size (um)         Area
============  ================  ==========
limiting_amp  154.6 by 27.6     4264 um^2
gain_cell     38.3 by 27.6      1056 um^2
la_bias       31.9 by 27.6      880 um^2
============  ================  ==========

.. image:: limiting_amp_layout.png
   :alt: Drawn limiting amplifier: the tail bias at the left, then the three gain cells

The drawn limiting amplifier (``make layout-png``), signal from left to right.

2 Gb/s variant
--------------

The 2 Gb/s receiver (``circuits/receiver_2g.sp``) is a second top cell of the same IP. It takes the same
photodiode, bias and tester pins, drives OUTP and OUTN at 2 Gb/s into the same load, and adds the output LOS.
Its chain is the 1 Gb/s chain with a fourth gain cell and a TIA of lower transimpedance (R_T near 1.23 kOhm,
where the 1 Gb/s TIA has 2.3 kOhm), and its offset loop has a weaker error amplifier, so that the lower
cutoff stays below 1 MHz with the chain's extra gain. A loss-of-signal detector watches the second gain cell's
outputs. The test mode is the 1 Gb/s receiver's, with the same controller and procedure.

=========  =========  ===============================  ====================================================
Pin        Direction  Level                            Function
=========  =========  ===============================  ====================================================
LOS        out        1.8 V CMOS, 10 fF load           high while the input amplitude is below the assert
                                                       level; forced high while TEST_EN is high
=========  =========  ===============================  ====================================================

Every other pin is as in section Pins. The operating conditions are those of section Operating conditions,
with the photocurrent's NRZ at 2 Gb/s.

Performance of the 2 Gb/s variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The variant's rows are the project's own, with the 1 Gb/s limits carried over at twice the rate, and every
bench simulates its four-cell limiter extracted (``limiting_amp_2g``, from ``layout/limiting_amp_2g.py``);
"schematic with limiting_amp_2g extracted" below means that. The rows of the loss-of-signal detector follow
in the same table.

.. include:: datasheet_rows_2g.rst

The row jitter_2g, like the 1 Gb/s jitter rows, is read from the DC operating point over the first two pattern
periods, before the offset loop settles under data. Once it has settled, the residual offset under data moves
the decision threshold and splits the rising and falling crossings, so the jitter in steady operation is
larger. No bench of the project measures it.

The table is written by ``make datasheet-rows`` from the run in ``build/signoff/receiver_2g``
(``DATASHEET_RUN_2G``). The noise row integrates the output noise from 1 MHz to 4 GHz.

Loss of signal
~~~~~~~~~~~~~~

LOS rises when the amplitude of the light's data falls below the assert level and falls again once it
rises above the deassert level. The detector has no clock. While TEST_EN is high it holds LOS high, so LOS is
valid with TEST_EN low only. The levels below are read from amplitude ramps of PRBS7 at 2 Gb/s about the
10 uA working mean, which cross the thresholds at 9 dB/us (the CI run of commit dc8d849, schematic with
limiting_amp_2g extracted). The detector lags near its thresholds, so the ramps read the assert level lower and
the deassert level higher than a held amplitude would give, and a held amplitude sees less hysteresis than the
table shows. No bench of the project holds an amplitude near the thresholds, so the levels at a held amplitude
are not given.

==========================================  ==========  ==========  ==========  ==============
Figure                                      tt          ss_hot      ff_cold     Row's limit
==========================================  ==========  ==========  ==========  ==============
Assert level (uApp)                         8.29      7.72      9.37      4 to 12
Deassert level (uApp)                       11.5      10.9      12.3      at most 16
Hysteresis (dB)                             2.85      3.01      2.36      1.5 to 6
Time to LOS settled after a step (us)       0.081      0.079      0.50      at most 10
LOS transitions under runs of 72 bits       0      0      0      0
==========================================  ==========  ==========  ==========  ==============

The time is the later of the two steps of the light, from dark to 20 uApp and back. After the light comes,
LOS may move while the offset loop takes up the 10 uA of mean photocurrent, and it has settled within the
time above. Over 30 mismatch seeds at tt the assert level is not yet within its row: in the same run 28 of the 30 seeds give 7.42 uApp on average with a sigma of 1.33 uApp (3.42 to 11.42 uApp at 3 sigma, against 4 to 12), and in two seeds LOS never falls at 16 uApp, so the table shows no value for the row. The row is
listed as open in ``signoff/pending``.

.. image:: los_hysteresis.png
   :alt: LOS against input amplitude at tt, falling and rising

LOS against the input amplitude at tt, from the two ramps of the bench los_threshold (the CI run of commit dc8d849, schematic with
limiting_amp_2g extracted, ``doc/los_hysteresis.py``).

Main curves of the 2 Gb/s variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: eye_2g_tt.png
   :alt: Eye of OUTP - OUTN at tt, 2 Gb/s

Eye of OUTP - OUTN at tt, two PRBS7 periods at 2 Gb/s and 20 uApp folded after the latency found by
correlation (bench eye of the CI run of commit dc8d849, schematic with limiting_amp_2g extracted).

.. image:: transimpedance_2g.png
   :alt: Differential transimpedance of the 2 Gb/s variant at tt, ss_hot and ff_cold

Differential transimpedance of the 2 Gb/s variant against frequency with the offset loop closed at the
10 uA mean, at tt, ss_hot and ff_cold (bench ac of the CI run of commit dc8d849, schematic with limiting_amp_2g extracted).

.. image:: bathtubs_2g.png
   :alt: BER bathtubs of the 2 Gb/s variant from the model

BER bathtubs of the 2 Gb/s variant, from the model over PRBS7 and PRBS15 at 2 Gb/s at the three corners
(model, fitted from the bench model's block runs with limiting_amp_2g extracted; ``make bathtubs-2g`` at
commit 782af5d). With the threshold at the centre the sensitivity over PRBS15 is 8.6, 8.3 and 9.7 uApp at
tt, ss_hot and ff_cold. The row sensitivity_2g takes the worse of PRBS7 and PRBS15 with the threshold 2 uA off
centre on either side: 13.3, 13.1 and 14.7 uApp.

Power, layout and acquisition of the 2 Gb/s variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench eye of the CI run of commit dc8d849 printed a mean supply power of 16.2 mW at tt, 15.3 mW at ss_hot and 18.0 mW at
ff_cold while receiving PRBS7 at 20 uApp, detector included.

The four-cell limiter is drawn as the three-cell one: four references of the same gain cell and the tail
bias ``la_bias_2g``, with equal routes between the stages and the sense tracks of the detector brought out
on metal 3 between the second and the third cell. ``signoff run signoff/limiting_amp_2g.toml`` checks it (DRC
in KLayout and Magic, LVS, extraction and the project's row limiter_gain_2g, at least 40 dB: 49.0 dB at
ff_cold, extracted, in the same CI script).

================  ================  ==========
Cell              Size (um)         Area
================  ================  ==========
limiting_amp_2g   194.9 by 27.6     5374 um^2
la_bias_2g        31.9 by 27.6      880 um^2
================  ================  ==========

.. image:: limiting_amp_2g_layout.png
   :alt: Drawn four-cell limiting amplifier

Acquisition was measured once at tt, outside CI, with the detector's first design (design notes, section
2 Gb/s receiver, Acquisition): with data flowing, the bits are right 1.5 us after power-up and at once after
TEST_EN falls, and the offset settles within 0.1 uA 6.9 us after power-up and 12.1 us after TEST_EN falls.
Both runs show a step of the mean output near 15.3 us whose cause is still open. ss_hot was not run.

Behaviour at the crossings
--------------------------

Beside the three corners the receiver was run once at the four crossings that the operating range allows
(``make crossings`` at commit 263767f, outside CI, limiter extracted; design notes, section Crossings). Every
row of the specification that those benches carry still holds there. The limiter's tails follow its load
resistors, so each gain cell stays within 0.43 dB of its tt gain, and the chain still limits at 5 uApp: its
least eye-centre output is at least 76% of that at 20 uApp at every corner and crossing. The front end and the
buffer run on fixed currents, so the transimpedance is lowest at the hot crossings with low resistors (101.5
dBOhm at ff_hot_low) and the static output swing follows the buffer's loads, from 0.35 to 0.45 V a side.
