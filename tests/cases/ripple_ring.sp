* ring cell for the ripple tests: a filtered tail line, a filter part on the supply, and the parts that set each line's rail
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
Xdac iin ibias band2 band1 band0 vbn vdd vss band_dac
Xbias vbn vbp vdd vss replica_bias
XRF vbn vbnf vss rppd w=0.5u l=1000u b=0 $ tail filter
XCF vbnf vdd cap_cmim w=50u l=50u
Xcell1 a ab b bb vbp vbnf vdd vss delay_cell
Xcell2 b bb c cb vbp vbnf vdd vss delay_cell
Xcell3 c cb ab a vbp
+ vbnf vdd vss delay_cell
Xbufck a ab vbn ckpre ckbpre ck vdd vss duty_buffer
Cw_vbn vbn vss 16f
.ends ring

* parts, each with the gate that tells a line's rail
.subckt delay_cell inp inn outp outn vbp vbn vdd vss
XN1 outp inp tail vss sg13_lv_nmos w=1u l=0.13u
XN2 outn inn tail vss sg13_lv_nmos w=1u l=0.13u
XN3 tail vbn vss vss sg13_lv_nmos w=1u l=0.5u
XP1 outp vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
XP2 outn vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends delay_cell
.subckt duty_buffer inp inn vbn own mate out vdd vss
XN1 own inp tail vss sg13_lv_nmos w=1u l=0.13u
XN2 mate inn tail vss sg13_lv_nmos w=1u l=0.13u
XN3 tail vbn vss vss sg13_lv_nmos w=1u l=0.5u
.ends duty_buffer
.subckt replica_bias vbn vbp vdd vss
XN1 vbn vbn vss vss sg13_lv_nmos w=1u l=0.5u
XP1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends replica_bias
