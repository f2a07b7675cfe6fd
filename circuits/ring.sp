* three-stage differential ring oscillator
.subckt ring iin ibias band2 band1 band0 ck ckb vdd vss

* band current and bias
Xdac iin ibias band2 band1 band0 vbn vdd vss band_dac
Xbias vbn vbp vdd vss replica_bias

* three stages, last one crossed
Xcell1 a ab b bb vbp vbn vdd vss delay_cell
Xcell2 b bb c cb vbp vbn vdd vss delay_cell
Xcell3 c cb ab a vbp vbn vdd vss delay_cell

* clock buffers
Xbufck a ab vbn ckpre ckbpre ck vdd vss duty_buffer
Xbufckb ab a vbn ckbpre ckpre ckb vdd vss duty_buffer

* wire estimates
Cw_a a vss 4f $ wire estimate
Cw_ab ab vss 4f $ wire estimate
Cw_b b vss 4f $ wire estimate
Cw_bb bb vss 4f $ wire estimate
Cw_c c vss 4f $ wire estimate
Cw_cb cb vss 4f $ wire estimate
Cw_ck ck vss 10f $ wire estimate
Cw_ckb ckb vss 10f $ wire estimate
.ends ring
