* Dowel-light receiver front end, 2 Gb/s variant: four gain cells and loss-of-signal detection
.subckt receiver_2g IN OUTP OUTN IBIAS TEST_EN TCK COMP D5 D4 D3 D2 D1 D0 LOS VDD VSS

xbias IBIAS vbp vbpls ila icml idac iloop ilos VDD VSS bias_2g

* main and dummy TIA; the dummy input carries the photodiode and pad (250 fF) as MIM
xtiam IN IN tiam vbp VDD VSS tia_2g
xtiad ind ind tiad vbp VDD VSS tia_2g
xcdum ind VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

xlsm tiam lsm vbpls VDD VSS level_shift
xlsd tiad lsd vbpls VDD VSS level_shift

* The main TIA inverts, so the dummy side feeds the positive input: more light raises OUTP.
xla lsd lsm lap lan sensep sensen ila VDD VSS limiting_amp_2g
xbuf lap lan OUTP OUTN icml VDD VSS cml_buffer

xloop OUTP OUTN TEST_EN iloop IN ind VDD VSS offset_loop_2g
xdac D5 D4 D3 D2 D1 D0 TEST_EN idac IN ind VDD VSS offset_dac
xlatch OUTP OUTN TCK TEST_EN COMP VDD VSS strongarm_latch

xlos sensep sensen ilos TEST_EN LOS VDD VSS los_detector

* wire load between blocks
cwin IN VSS 8f
cwind ind VSS 8f
cwtm tiam VSS 5f
cwtd tiad VSS 5f
cwlm lsm VSS 5f
cwld lsd VSS 5f
cwap lap VSS 8f
cwan lan VSS 8f
cwsp sensep VSS 8f
cwsn sensen VSS 8f
cwop OUTP VSS 10f
cwon OUTN VSS 10f
cwbp vbp VSS 15f
cwbl vbpls VSS 15f
cwil ila VSS 10f
cwic icml VSS 10f
cwid idac VSS 10f
cwio iloop VSS 10f
cwis ilos VSS 10f
.ends receiver_2g
