* The 2 Gb/s receiver in its bench: supply, photodiode and pad around node pd, IBIAS, tester pins held low
* through 50 Ohm (test mode off, loop closed), and the CDR's input as load. The deck adds the
* photocurrent source into pd.

vdd vdd 0 {vdd}

* photodiode and pad
cpd pd 0 200f
rpad pd in 20
cpad in 0 50f

* bias current with its source resistance
ibias 0 ibias dc 20u
rbias ibias 0 10meg

* digital inputs
vlow low 0 0
vten ten_source 0 0
rten ten_source ten 50
rtck low tck 50
rd5 low d5 50
rd4 low d4 50
rd3 low d3 50
rd2 low d2 50
rd1 low d1 50
rd0 low d0 50

xdut in outp outn ibias ten tck comp d5 d4 d3 d2 d1 d0 los vdd 0 receiver_2g

* the CDR's input
cloadp outp 0 100f
cloadn outn 0 100f

* the loss-of-signal output's load
clos los 0 10f
