* symmetric-load delay cell
.subckt delay_cell inp inn outp outn vbp vbn vbnf vdd vss

* input pair
XN1 outn inp tail vss sg13_lv_nmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ switches the full tail at the load swing
XN2 outp inn tail vss sg13_lv_nmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ switches the full tail at the load swing

* tail
XN3 tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ tuning half, long for low flicker, fingers match the vbn diode
XN4 tail vbnf vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ fixed half, as XN3

* symmetric loads
XP1 outn outn vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ long for flicker and node capacitance, swing near the PMOS zero-TC bias
XP2 outn vbp vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ bias half, equal to the diode half
XP3 outp outp vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ long for flicker and node capacitance, swing near the PMOS zero-TC bias
XP4 outp vbp vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ bias half, equal to the diode half
.ends delay_cell
