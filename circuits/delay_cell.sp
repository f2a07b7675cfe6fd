* symmetric-load delay cell
.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* input pair
XN1 outn inp tail vss sg13_lv_nmos w=6u l=0.26u ng=4 ad=1.1400e-12 as=1.5900e-12 pd=7.5200e-06 ps=1.1120e-05 $ switches the full tail at the load swing
XN2 outp inn tail vss sg13_lv_nmos w=6u l=0.26u ng=4 ad=1.1400e-12 as=1.5900e-12 pd=7.5200e-06 ps=1.1120e-05 $ switches the full tail at the load swing

* tail
XN3 tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ long for low flicker, fingers match the vbn diode

* symmetric loads
XP1 outn outn vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 ad=2.2800e-12 as=3.1800e-12 pd=1.3520e-05 ps=2.0120e-05 $ diode half, sets the swing near the PMOS zero-TC bias
XP2 outn vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 ad=2.2800e-12 as=3.1800e-12 pd=1.3520e-05 ps=2.0120e-05 $ bias half, equal to the diode half
XP3 outp outp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 ad=2.2800e-12 as=3.1800e-12 pd=1.3520e-05 ps=2.0120e-05 $ diode half, sets the swing near the PMOS zero-TC bias
XP4 outp vbp vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 ad=2.2800e-12 as=3.1800e-12 pd=1.3520e-05 ps=2.0120e-05 $ bias half, equal to the diode half
.ends delay_cell
