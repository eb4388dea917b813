* Residual offset under data: closed-loop DC output offset at the 10 uA mean, the mean output under PRBS7 and the gain under data
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"
.include "$ROOT/benches/prbs7_held.inc"

* PRBS7 at 20 uApp, plus 1 uA more from 157 ns, after 30 ns of settling and one pattern period
istep 0 pd pwl(0 0 157n 0 157.03n 1u) ac 0
.include "$ROOT/benches/receiver_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)

* The loop settles at the PRBS source's value at time zero, the 10 uA mean.
op
let offset = v(outp) - v(outn)
echo $&offset > offset.txt

* midband transimpedance at this operating point
alter istep acmag=1
ac dec 10 10meg 100meg
let z = v(outp) - v(outn)
wrdata ac.dat z

* Hold the loop: the integrating capacitor becomes 10 nF, so that the mean output under data and the
* step's effect on it are seen before the loop moves. 40 ps steps keep each period's mean within
* 0.03 mV of a run at 5 ps.
alter c.xdut.xloop.xcint.c1 capacitance=10n
tran 5p 284n 0 40p
let vdiff = v(outp) - v(outn)
wrdata data.dat vdiff
.endc
.end
