* Residual input offset of the 2 Gb/s receiver, loop closed at the 10 uA mean: output offset over the midband transimpedance
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"

* 10 uA mean photocurrent, with 1 A of AC so that v(outp, outn) reads in Ohm
ipd 0 pd dc 10u ac 1
.include "$ROOT/benches/receiver_2g_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
op
let offset = v(outp) - v(outn)
echo $&offset > offset.txt
ac dec 40 1k 20g
let z = v(outp) - v(outn)
wrdata ac.dat z
.endc
.end
