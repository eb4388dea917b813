Limiting amplifier and CML buffer: small-signal gain and bandwidth, limiting at 1 Gb/s

.include "$ROOT/circuits/limiting_amp.sp"

vdd vdd 0 {vdd}

* Bias currents, as from the bias block
ila vdd ila dc 20u
rla vdd ila 10meg
icml vdd icml dc 20u
rcml vdd icml 10meg

* Differential drive through 50 Ohm: 1 Gb/s 1010 pattern of 20 mVpp with 30 ps edges
vinp sp 0 dc 1.3 ac 0.5 pulse(1.295 1.305 1n 30p 30p 970p 2n)
vinn sn 0 dc 1.3 ac -0.5 pulse(1.305 1.295 1n 30p 30p 970p 2n)
rsp sp inp 50
rsn sn inn 50

xla inp inn lap lan ila vdd 0 limiting_amp
xbuf lap lan outp outn icml vdd 0 cml_buffer

* Load: receiver output, latch input and sense divider
cloadp outp 0 110f
cloadn outn 0 110f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 1n 0
save v(inp) v(inn) v(lap) v(lan) v(outp) v(outn) i(vdd) v(xla.stage1p) v(xla.stage1n) v(xla.stage2p) v(xla.stage2n)
* Device parameters are named through variables, because $name[...] reads as a list index
* and a dot after $name continues the variable name.
set nfet = .msky130_fd_pr__nfet_01v8
set dot = "."
set vds = "[vds]"
set vdsat = "[vdsat]"

* Static limited swing with 50 mV of input
alter vinp dc = 1.325
alter vinn dc = 1.275
op
let full = v(outp) - v(outn)
echo "full_swing $&full" > limiter_op.txt

* Balanced operating point: levels, supply and saturation of every signal-path device
alter vinp dc = 1.3
alter vinn dc = 1.3
op
let cm = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
echo "out_cm $&cm" >> limiter_op.txt
echo "supply $&supply" >> limiter_op.txt
foreach cell xla.xcell1 xla.xcell2 xla.xcell3
  foreach dev xm1p xm1n xt1 xm2p xm2n xt2 xmfp xmfn xtf
    let drain = @m.$cell$dot$dev$nfet$vds
    let saturation = @m.$cell$dot$dev$nfet$vdsat
    echo "$cell$dot$dev $&drain $&saturation" >> limiter_op.txt
  end
end
foreach dev xmp xmn xt
  let drain = @m.xbuf.$dev$nfet$vds
  let saturation = @m.xbuf.$dev$nfet$vdsat
  echo "xbuf.$dev $&drain $&saturation" >> limiter_op.txt
end

* Small signal: whole path, limiting amplifier, buffer and each cell in place
ac dec 50 1e7 3e10
let path = v(outp,outn) / v(inp,inn)
let amplifier = v(lap,lan) / v(inp,inn)
let buffer = v(outp,outn) / v(lap,lan)
wrdata limiter_ac.txt path amplifier buffer
let first = v(xla.stage1p,xla.stage1n) / v(inp,inn)
let second = v(xla.stage2p,xla.stage2n) / v(xla.stage1p,xla.stage1n)
let third = v(lap,lan) / v(xla.stage2p,xla.stage2n)
wrdata limiter_cells.txt first second third

* Limiting at 20 mVpp, then at 40 mVpp (20 uApp through a 2 kOhm TIA)
tran 2p 13n
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
wrdata limiter_tran_20.txt out_diff in_diff v(outp)
alter @vinp[pulse] = [ 1.29 1.31 1n 30p 30p 970p 2n ]
alter @vinn[pulse] = [ 1.31 1.29 1n 30p 30p 970p 2n ]
tran 2p 13n
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
wrdata limiter_tran_40.txt out_diff in_diff v(outp)
.endc
.end
