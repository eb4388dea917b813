* Limiter start-up: its tail bias from a supply ramp, against its operating point
.include "$ROOT/circuits/limiting_amp.sp"

* The bias block and the limiter have separate supplies, so that the limiter's current can be read alone.
vdd vdd 0 dc {vdd}
vla vla 0 dc {vdd}

* IBIAS with its source resistance
ibias 0 ibias dc 20u
rbias ibias 0 10meg
xbias ibias vbp vbpls ila icml idac iloop vdd 0 bias

* the level shifts' common mode, 0.7 of the supply, through 50 Ohm
vinp sp 0 dc {0.7 * vdd}
vinn sn 0 dc {0.7 * vdd}
rsp sp inp 50
rsn sn inn 50

xla inp inn lap lan ila vla 0 limiting_amp
xbuf lap lan outp outn icml vdd 0 cml_buffer
cloadp outp 0 110f
cloadn outn 0 110f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1n 0
save i(vla) v(vdd)

op
let value = v(vdd)
set supply = $&value
let current = -i(vla)
echo "operating_current $&current" > startup_op.txt
echo "ramp_end 1e-06" >> startup_op.txt

* Every supply ramps from 0 in 1 us with every capacitor empty; the inputs follow at 0.7 of it.
alter vdd pwl = [ 0 0 1u $supply ]
alter vla pwl = [ 0 0 1u $supply ]
let level = 0.7 * $supply
alter vinp pwl = [ 0 0 1u $&level ]
alter vinn pwl = [ 0 0 1u $&level ]
tran 1n 6u 0 5n
let current = -i(vla)
wrdata startup.dat current
.endc
.end
