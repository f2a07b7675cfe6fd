* replica bias for the delay cells
.subckt replica_bias vbn vbp vdd vss

* tail reference
XN1 vbn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ two tail fingers, so each cell tail is eight times the band current

* half cell at 1/2 scale
XN2 rtail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ cell tail over 2
XN3 vbp vdd rtail vss sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.5200e-12 as=2.1200e-12 pd=9.5200e-06 ps=1.4120e-05 $ input device held on, cell input over 2
XP1 vbp vbp vdd vdd sg13_lv_pmos w=22.4u l=0.55u ng=4 ad=4.2560e-12 as=5.9360e-12 pd=2.3920e-05 ps=3.5720e-05 $ diode half of the load over 2
XP2 vbp vbp vdd vdd sg13_lv_pmos w=22.4u l=0.55u ng=4 ad=4.2560e-12 as=5.9360e-12 pd=2.3920e-05 ps=3.5720e-05 $ bias half, its gate at vbp is the point where the swing ends

* bias decoupling
XC1 vbp vdd cap_cmim w=25e-6 l=25e-6 $ holds vbp against the ring's gate kick
XC2 vbn vss cap_cmim w=25e-6 l=25e-6 $ holds vbn against the tails' drain kick
.ends replica_bias
