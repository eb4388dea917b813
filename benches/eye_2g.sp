* Eye of the 2 Gb/s receiver: PRBS7 at 2 Gb/s, 20 uApp with 30 ps edges, from the operating point at the 10 uA mean
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"
.include "$ROOT/benches/prbs7_source_2g.inc"

.include "$ROOT/benches/receiver_2g_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vdd) i(vdd)

* the operating point must converge on its own, not fall back to a transient start
op
let outp_op = v(outp)
let outn_op = v(outn)
echo "Note: operating point converged, outputs $&outp_op V and $&outn_op V"

tran 1p 128n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye.dat vdiff
let supply_power = -v(vdd) * i(vdd) * 1e3
meas tran power_mw avg supply_power from=0 to=128n
.endc
.end
