* ring wiring with a value written as a word, which the reader must refuse
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss
X0 a ab vss vss sg13_lv_nmos w=1u l=0.13u
Rfloat0 net_1 0 1e15
C0 a ab 2f
C1 a vss 3e-15
C2 a vdd 0.001p
C3 a b 0.5f
C4 ab vss
+ 4f
C5 b bb 1.5f
C6 b vdd 6f
C7 bb vss 6.5f
C8 c cb 1f
C9 c vss ten
C10 cb vdd 12f
C11 ck ckb 0.25f
C12 ck vss 2f
C13 ckb vss 2.25f
C14 ckpre ckbpre 3f
C15 ckpre vdd 1f
C16 ckbpre vss 1f
C17 vbn vss 100f
C18 vbnf vss 50f
C19 vbp vdd 40f
.ends ring
