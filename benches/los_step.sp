* LOS after steps of the light: dark, 20 uApp PRBS7 with runs of 72 identical bits from 0.1 us, dark from 1.5 us
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"
.include "$ROOT/benches/los_step.inc"

.include "$ROOT/benches/receiver_2g_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(los) v(vdd)

* the operating point must converge on its own, not fall back to a transient start
op
let los_op = v(los)
echo "Note: operating point converged, LOS at $&los_op V"
tran 1n 2.2u 0 100p
linearize v(los) v(vdd)
wrdata step.dat v(los) v(vdd)
.endc
.end
