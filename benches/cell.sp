Gain cell loaded by the next cell: gain, bandwidth, damping, offset and DC levels

vdd vdd 0 {vdd}

* Bias
iref vdd iref dc 20u
rref vdd iref 10meg
xbias iref vtail vdd 0 la_bias

* Differential drive through 50 Ohm
vinp sp 0 dc 1.15 ac 0.5
vinn sn 0 dc 1.15 ac -0.5
rsp sp inp 50
rsn sn inn 50

* Cell under test, then its real load
xdut inp inn o1p o1n vtail vdd 0 gain_cell
xnext o1p o1n o2p o2n vtail vdd 0 gain_cell
xlast o2p o2n o3p o3n vtail vdd 0 gain_cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1n 0
save v(sp) v(inp) v(inn) v(o1p) v(o1n)

* Output common mode at the lowest input common mode (1.15 V)
op
let cm = (v(o1p) + v(o1n)) / 2

* Input at the cell's own output common mode, as for cells 2 and 3
alter vinp dc = cm
alter vinn dc = cm
op
let input = v(inp)
let cm = (v(o1p) + v(o1n)) / 2
let out_diff = v(o1p) - v(o1n)
echo "own_in_cm $&input" > cell_levels.txt
echo "out_cm $&cm" >> cell_levels.txt
echo "out_diff $&out_diff" >> cell_levels.txt

ac dec 50 1e7 3e10
let response = v(o1p,o1n) / v(inp,inn)
let admittance = (v(sp) - v(inp)) / 50 / v(inp)
wrdata cell_ac.txt response admittance
.endc
.end
