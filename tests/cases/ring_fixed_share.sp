* ring with a filtered fixed-share line, for the line reader
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
Xdac iin ibias band2 band1 band0 vbn ifix vdd vss band_dac
XRFR ifix vbnf rppd w=0.5e-6 l=40e-6 $ fixed-share filter
XCFR vbnf vss cap_cmim w=20e-6
+ l=20e-6
Xbias vbn vbnf vbp vdd vss replica_bias
Xcell1 a ab b bb vbp vbn vbnf vdd vss delay_cell
Xcell2 b bb c cb vbp vbn vbnf vdd vss delay_cell
Xcell3 c cb ab a vbp vbn vbnf vdd vss delay_cell
Xbufck a ab vbn ckpre ckbpre ck vdd vss duty_buffer
Xbufckb ab a vbn ckbpre ckpre ckb vdd vss duty_buffer
Cw_vbp vbp vss 12f
.ends ring
