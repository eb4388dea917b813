Gain cell loaded by the next cell: saturation margins and tail current, on the schematic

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
save v(inp) v(o1p) v(o1n)
* Device parameters are named through variables, because $name[...] reads as a list index
* and a dot after $name continues the variable name.
set nfet = .msky130_fd_pr__nfet_01v8
set vds = "[vds]"
set vdsat = "[vdsat]"
set id = "[id]"

* Saturation at the lowest input common mode (1.15 V)
op
let input = v(inp)
echo "low_in_cm $&input" > cell_op.txt
foreach dev xm1p xm1n xt1 xm2p xm2n xt2 xmfp xmfn xtf
  let drain = @m.xdut.$dev$nfet$vds
  let saturation = @m.xdut.$dev$nfet$vdsat
  echo "low.$dev $&drain $&saturation" >> cell_op.txt
end
let cm = (v(o1p) + v(o1n)) / 2

* Input at the cell's own output common mode, as for cells 2 and 3
alter vinp dc = cm
alter vinn dc = cm
op
let input = v(inp)
echo "own_in_cm $&input" >> cell_op.txt
foreach dev xm1p xm1n xt1 xm2p xm2n xt2 xmfp xmfn xtf
  let drain = @m.xdut.$dev$nfet$vds
  let saturation = @m.xdut.$dev$nfet$vdsat
  echo "own.$dev $&drain $&saturation" >> cell_op.txt
end
let tail = @m.xdut.xt1$nfet$id + @m.xdut.xt2$nfet$id + @m.xdut.xtf$nfet$id
echo "tail $&tail" >> cell_op.txt

.endc
.end
