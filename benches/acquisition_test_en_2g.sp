* Acquisition of the 2 Gb/s receiver after TEST_EN falls, with PRBS7 flowing: times to settled bits, offset and LOS
.include "$ROOT/circuits/limiting_amp_2g.sp"
.include "$ROOT/circuits/receiver_2g.sp"
.include "$ROOT/benches/prbs7_repeat_2g.inc"

* 1 uA more from the start of the second pattern period, for the gain under data
istep 0 pd pwl(0 0 64n 0 64.03n 1u)
.include "$ROOT/benches/receiver_2g_fixture.inc"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(vdd) v(los)

* settled state at the 10 uA mean and its gain under data, loop held
op
let value = v(vdd)
set supply = $&value
let offset = v(outp) - v(outn)
echo $&offset > offset.txt
alter vpattern acmag=1
ac dec 40 1k 20g
alter vpattern acmag=0
let z = v(outp) - v(outn)
wrdata ac.dat z
let cint = @c.xdut.xloop.xcint.c1[capacitance]
set integrator = $&cint
alter c.xdut.xloop.xcint.c1 capacitance=10n
tran 1p 128n 0 5p
let vdiff = v(outp) - v(outn)
wrdata gain.dat vdiff

* Test mode until 10 ns, then the loop restarts from the state that test mode leaves. The long run
* takes 50 ps steps at most, which still puts ten points in every bit.
alter c.xdut.xloop.xcint.c1 capacitance=$integrator
alter istep pwl = [ 0 0 1 0 ]
alter vten pwl = [ 0 $supply 10n $supply 10.1n 0 ]
echo 1e-08 > start.txt
tran 10p 25u 0 50p
let vdiff = v(outp) - v(outn)
echo $supply > supply.txt
wrdata acquire.dat vdiff v(los)
.endc
.end
