Offset DAC alone: unit and fixed-branch error, leakage with TEST_EN low, droop at low output levels

vdd vdd 0 {vdd}

* reference as the bias block delivers it
iref vdd iref_src 20u
rref vdd iref_src 10meg
viref_meter iref_src iref 0

* both outputs held at the TIA input level, through meters
vout out 0 0.82
vmain_meter out main 0
vdummy_meter out dummy 0

* code and TEST_EN pins through 50 Ohm
vd5 d5_src 0 0
vd4 d4_src 0 0
vd3 d3_src 0 0
vd2 d2_src 0 0
vd1 d1_src 0 0
vd0 d0_src 0 0
rd5 d5_src d5 50
rd4 d4_src d4 50
rd3 d3_src d3 50
rd2 d2_src d2 50
rd1 d1_src d1 50
rd0 d0_src d0 50
vtest_en test_en_src 0 {vdd}
rtest_en test_en_src test_en 50

xdac d5 d4 d3 d2 d1 d0 test_en iref main dummy vdd 0 offset_dac

.control
set num_threads=1
save v(vdd) v(out) i(viref_meter) i(vmain_meter) i(vdummy_meter)

* unit against IREF/40, then the fixed branch against 32 units
op
let value = v(vdd)
set vdd_level = $&value
let value = i(viref_meter)/40
set unit = $&value
alter vd0 dc=$vdd_level
op
let value = i(vdummy_meter)
set unit_current = $&value
let value = i(vmain_meter)
set fixed_current = $&value

* leakage into either output with every bit high and TEST_EN low
foreach bit 5 4 3 2 1
  alter vd$bit dc=$vdd_level
end
alter vtest_en dc=0
op
let value = abs(i(vmain_meter))
if abs(i(vdummy_meter)) gt value
  let value = abs(i(vdummy_meter))
end
set leak = $&value

* droop of full scale and of the fixed branch from 0.75 V to 0.6 V at the outputs
alter vtest_en dc=$vdd_level
dc vout 0.45 1.05 0.005
let dummy_low = 1
let dummy_high = -1
let main_low = 1
let main_high = -1
meas dc dummy_low find i(vdummy_meter) when v(out)=0.6
meas dc dummy_high find i(vdummy_meter) when v(out)=0.75
meas dc main_low find i(vmain_meter) when v(out)=0.6
meas dc main_high find i(vmain_meter) when v(out)=0.75
if dummy_high le 0 or main_high le 0 or dummy_low gt dummy_high or main_low gt main_high
  echo "Error: the droop sweep did not reach the DAC's output levels"
end
let value = 1 - dummy_low/dummy_high
if 1 - main_low/main_high gt value
  let value = 1 - main_low/main_high
end
set droop = $&value

let dac_unit_error_pct = 100*($unit_current/$unit - 1)
let dac_fixed_error_pct = 100*($fixed_current/(32*$unit) - 1)
let dac_leak_na = $leak*1e9
let dac_droop_pct = $droop*100
echo
echo "dac_unit_error_pct = $&dac_unit_error_pct"
echo "dac_fixed_error_pct = $&dac_fixed_error_pct"
echo "dac_leak_na = $&dac_leak_na"
echo "dac_droop_pct = $&dac_droop_pct"
.endc

.end
