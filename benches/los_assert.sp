* LOS assert level: PRBS7 at 2 Gb/s about a 10 uA mean, falling from 13 to 3.5 uApp from the operating point
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"
.include "$ROOT/benches/los_fall.inc"

.include "$ROOT/benches/receiver_2g_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(los) v(envelope) v(vdd)

* the operating point must converge on its own, not fall back to a transient start
op
let los_op = v(los)
echo "Note: operating point converged, LOS at $&los_op V"
tran 1n 0.38u 0 100p
linearize v(los) v(envelope) v(vdd)
wrdata fall.dat v(los) v(envelope) v(vdd)
.endc
.end
