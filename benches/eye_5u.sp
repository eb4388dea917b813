* Eye at 5 uApp: PRBS7 at 1 Gb/s, 7.5 to 12.5 uA with 30 ps edges, from the operating point at the 10 uA mean
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"
.include "$ROOT/benches/prbs7_source_5u.inc"

.include "$ROOT/benches/receiver_fixture.inc"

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

tran 2p 256n 0 5p
let vdiff = v(outp) - v(outn)
wrdata eye.dat vdiff
let supply_power = -v(vdd) * i(vdd) * 1e3
meas tran power_mw avg supply_power from=0 to=256n
.endc
.end
