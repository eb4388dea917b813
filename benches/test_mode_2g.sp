* Test mode of the 2 Gb/s receiver: open-loop offset by a DC sweep, the offset search at TCK 5 MHz, and the chain's settling at each decision, on one instance
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"

* TCK period of the tester's procedure (5 MHz). The search at 50 MHz runs with --at tck_period=20n.
.param tck_period=200n
.csparam tck_period={tck_period}

vdd vdd 0 {vdd}

* no light; the photocurrent source is swept for the open-loop offset
ipd 0 pd dc 0
cpd pd 0 200f
rpad pd in 20
cpad in 0 50f

ibias 0 ibias dc 20u
rbias ibias 0 10meg

* Tester pins through 50 Ohm. The search starts from normal operation with the loop settled: TEST_EN
* rises at 10 ns, RST_N at 20 ns with TCK low, and rising edge k of TCK is at 40 ns + (k - 0.5) T, so
* the latch decides on the code of edge k at 40 ns + k T.
vtck tck_src 0 pulse(0 {vdd} {40n + tck_period/2} 100p 100p {tck_period/2 - 100p} {tck_period})
rtck tck_src tck 50
vrst_n rst_n_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst_n rst_n_src rst_n 50
vtest_en test_en_step 0 pwl(0 0 10n 0 10.1n {vdd})
vtest_en_force test_en_src test_en_step 0
rtest_en test_en_src test_en 50

xdut in outp outn ibias test_en tck comp d5 d4 d3 d2 d1 d0 los vdd 0 receiver_2g
cloadp outp 0 100f
cloadn outn 0 100f
clos los 0 10f

* controller, built by make cosim, between bridges with explicit delays and 100 ps edges
abridge_in [tck rst_n test_en comp] [tck_d rst_n_d test_en_d comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acontroller [tck_d rst_n_d test_en_d comp_d] [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d sdo_d done_d] controller
.model controller d_cosim simulation="$ROOT/build/rtl/offset_search.so"
abridge_out [dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d sdo_d done_d] [dac5 dac4 dac3 dac2 dac1 dac0 sdo done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
csdo sdo 0 2f
cdone done 0 2f

* The controller holds u = 0 in every DC analysis, because RST_N is low at time zero, so these
* sources alone set the DAC code there, and vtest_en_force holds TEST_EN high. They are 0 V during
* the search.
vforce5 d5 dac5 0
vforce4 d4 dac4 0
vforce3 d3 dac3 0
vforce2 d2 dac2 0
vforce1 d1 dac1 0
vforce0 d0 dac0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(outp) v(outn) v(sdo) v(done) v(test_en) v(xdut.in) v(xdut.ind) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.lsd) v(xdut.lsm)

* open-loop DC sweep at code c = 0, with the first cell's input for the chain's DC gain
op
let value = v(vdd)
set supply = $&value
alter vtest_en_force dc=$supply
alter vforce5 dc=$supply
dc ipd -20u 20u 0.5u
let vdiff = v(outp) - v(outn)
let vshift = v(xdut.lsd) - v(xdut.lsm)
wrdata sweep.dat vdiff vshift

* search, 14 clocks from 40 ns
alter vtest_en_force dc=0
alter vforce5 dc=0
let stop = 40n + 13.5*tck_period
tran 50p $&stop 0 0.2n
set search_plot = $curplot
let input = v(xdut.lsd) - v(xdut.lsm)

* SDO on the falling edges after edges 8 to 13, MSB first
let levels = vector(6)
let k = 0
while k < 6
  let at = 40n + (k + 8)*tck_period
  let level = -1
  meas tran level find v(sdo) at=$&at
  if level lt 0
    echo "Error: SDO was not sampled at $&at s"
  end
  let levels[k] = level / v(vdd)[0]
  let k = k + 1
end
echo $&levels > code.txt
let at = 40n + 13.25*tck_period
let done_level = -1
meas tran done_level find v(done) at=$&at
let done_fraction = done_level / v(vdd)[0]
echo $&done_fraction > done.txt

* Decisions after edges 1 to 6: the code and the first cell's input at the falling edge, then the
* same code held in an operating point for the settled input. Each line is the time, the six DAC
* lines (D5 first) as fractions of the supply, and the input in the search and settled.
let k = 1
while k le 6
  let at = 40n + k*tck_period
  set decision_at = $&at
  set decision_levels = ""
  foreach bit 5 4 3 2 1 0
    let level = -1
    meas tran level find v(d$bit) at=$&at
    if level lt 0
      echo "Error: D$bit was not sampled at $&at s"
    end
    let fraction = level / v(vdd)[0]
    set decision_levels = "$decision_levels $&fraction"
    if fraction gt 0.5
      alter vforce$bit dc=$supply
    else
      alter vforce$bit dc=0
    end
  end
  let searched = 1e6
  meas tran searched find input at=$&at
  if searched gt 1e5
    echo "Error: the first cell's input was not sampled at $&at s"
  end
  set searched = $&searched
  alter vtest_en_force dc=$supply
  op
  let settled = v(xdut.lsd) - v(xdut.lsm)
  set settled = $&settled
  setplot $search_plot
  if k eq 1
    echo "$decision_at $decision_levels $searched $settled" > decisions.txt
  else
    echo "$decision_at $decision_levels $searched $settled" >> decisions.txt
  end
  let k = k + 1
end
.endc
.end
