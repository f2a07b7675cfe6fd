* ring with one tail line and the load line, as before the fixed-share split
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
Xdac iin ibias band2 band1 band0 vbn vdd vss band_dac
Xbias vbn vbp vdd vss replica_bias
Xcell1 a ab b bb vbp vbn vdd vss delay_cell
Xcell2 b bb c cb vbp vbn vdd vss delay_cell
Xcell3 c cb ab a vbp vbn vdd vss delay_cell
Xbufck a ab vbn ckpre ckbpre ck vdd vss duty_buffer
Xbufckb ab a vbn ckbpre ckpre ckb vdd vss duty_buffer
Cw_vbn vbn vss 16f
Cw_vbp vbp vss 12f
.ends ring
