Limiting amplifier of the 2 Gb/s receiver alone, loaded by the CML buffer and at its sense ports: small-signal gain and bandwidth, static swing

.include "$ROOT/circuits/cml_buffer.sp"

vdd vdd 0 {vdd}

* Bias currents, as from the bias block
iref vdd iref dc 20u
rref vdd iref 10meg
icml vdd icml dc 20u
rcml vdd icml 10meg

* Differential drive through 50 Ohm at the level shift's output level
vinp sp 0 dc 1.3 ac 0.5
vinn sn 0 dc 1.3 ac -0.5
rsp sp inp 50
rsn sn inn 50

xla inp inn lap lan sensep sensen iref vdd 0 limiting_amp_2g
xbuf lap lan outp outn icml vdd 0 cml_buffer

* Load: receiver output, latch input and sense divider
cloadp outp 0 110f
cloadn outn 0 110f

* Sense ports: the receiver's wire to the detector (8 fF) and the detector's input, taken as 5 fF
cwsp sensep 0 8f
cwsn sensen 0 8f
cdetp sensep 0 5f
cdetn sensen 0 5f

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1n 0
save v(inp) v(inn) v(lap) v(lan) v(sensep) v(sensen)

op
ac dec 50 1e7 3e10
let response = db(v(lap,lan) / v(inp,inn))
meas ac gain_db find response at=1e7
let target = gain_db - 3
meas ac f3db when response=$&target fall=1
let bandwidth_ghz = f3db / 1e9
print bandwidth_ghz

* gain to the detector's sense point, two cells in
let sense = db(v(sensep,sensen) / v(inp,inn))
meas ac sense_gain_db find sense at=1e7

* Static swing of the limiter's output with 50 mV of input
alter vinp dc = 1.325
alter vinn dc = 1.275
op
let swing_v = v(lap) - v(lan)
print swing_v
.endc
.end
