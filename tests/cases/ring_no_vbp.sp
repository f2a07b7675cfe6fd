* ring whose load line is named otherwise, for the line reader
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
Xdac iin ibias band2 band1 band0 vbn vdd vss band_dac
Xbias vbn vbload vdd vss replica_bias
* vbp appears in this comment only
Xcell1 a ab b bb vbload vbn vdd vss delay_cell $ vbp in a trailing comment
Xcell2 b bb c cb vbload vbn vdd vss delay_cell
Xcell3 c cb ab a vbload vbn vdd vss delay_cell
.ends ring
