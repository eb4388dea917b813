* Residual offset under data: closed-loop DC output offset at the 10 uA mean over the gain under PRBS7
.include "$ROOT/circuits/limiting_amp.sp"
.include "$ROOT/circuits/receiver.sp"
.include "$ROOT/benches/prbs7_source.inc"

* PRBS7 at 20 uApp, plus 1 uA more from the start of the second pattern period
istep 0 pd pwl(0 0 128n 0 128.03n 1u)
.include "$ROOT/benches/receiver_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)

* The loop settles at the PRBS source's value at time zero, the 10 uA mean. Under data it settles
* where the mean output is this same offset, because the amplifier sees only the filtered mean.
op
let offset = v(outp) - v(outn)
echo $&offset > offset.txt

* small-signal transimpedance at this operating point
alter ipd acmag=1
ac dec 40 1k 10g
let z = v(outp) - v(outn)
wrdata ac.dat z

* Hold the loop: the integrating capacitor becomes 10 nF, so that the step's effect on the mean
* output is seen before the loop removes it.
alter c.xdut.xloop.xcint.c1 capacitance=10n
tran 2p 256n 0 5p
let vdiff = v(outp) - v(outn)
wrdata data.dat vdiff
.endc
.end
