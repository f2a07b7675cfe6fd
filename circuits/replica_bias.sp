* replica bias for the delay cells
.subckt replica_bias vbn ifix vbnf vbp fast vdd vss

* tuning reference
XN1 vbn vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ as wide as the tuning half of a cell tail, so the band current runs 1:1

* fixed reference
XN4 ifix ifix vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ one tail finger, so the fixed half of a cell tail is eight times the band current

* fixed-share filter
* The fixed share has no part in tuning, so it can be filtered heavily. A corner
* near 8 kHz keeps its bias noise out of the span where the loop passes
* oscillator noise. Only gate current flows in XRF, so vbnf stays on the diode.
XRF ifix vbnf vss rppd w=0.5u l=2000u b=0 $ 1.04 Mohm
XCF1 vbnf vss cap_cmim w=58u l=58u $ 5 pF of four, 20 pF with XRF sets 21 us
XCF2 vbnf vss cap_cmim w=58u l=58u $ 5 pF of four
XCF3 vbnf vss cap_cmim w=58u l=58u $ 5 pF of four
XCF4 vbnf vss cap_cmim w=58u l=58u $ 5 pF of four

* filter bypass
* fast high shorts XRF, so a band change settles with the diode's 1/gm in tens of ns.
XNI fastb fast vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XPI fastb fast vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XNS ifix fast vbnf vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ on-resistance well under the diode's 1/gm
XPS ifix fastb vbnf vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ as XNS

* half cell at full scale
* The replica runs at the full cell current, because its own noise reaches the
* ring through vbp.
XN2 rtail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ tuning half of the cell tail
XN5 rtail vbnf vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ fixed half of the cell tail
XN3 vbp vdd rtail vss sg13_lv_nmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ input device held on, as the cell input
XP1 vbp vbp vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ diode half of the load
XP2 vbp vbp vdd vdd sg13_lv_pmos w=44.8u l=0.55u ng=8 ad=8.5120e-12 as=1.0192e-11 pd=4.7840e-05 ps=5.9640e-05 $ bias half, its gate at vbp is the point where the swing ends

* bias decoupling
XC1 vbp vdd cap_cmim w=25e-6 l=25e-6 $ holds vbp against the ring's gate kick
XC2 vbn vss cap_cmim w=25e-6 l=25e-6 $ holds vbn against the tails' drain kick
.ends replica_bias
