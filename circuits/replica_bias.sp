* replica bias for the delay cells
.subckt replica_bias vbn vbp vdd vss

* tail reference
XN1 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ one tail finger, so each cell tail is a fixed multiple of the band current

* half cell at 1/2 scale
XN2 rtail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ cell tail over 2
XN3 vbp vdd rtail vss sg13_lv_nmos w=3u l=0.26u ng=2 ad=5.7000e-13 as=1.0200e-12 pd=3.7600e-06 ps=7.3600e-06 $ input device held on, cell input over 2
XP1 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=1.1400e-12 as=2.0400e-12 pd=6.7600e-06 ps=1.3360e-05 $ diode half of the load over 2
XP2 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=1.1400e-12 as=2.0400e-12 pd=6.7600e-06 ps=1.3360e-05 $ bias half, its gate at vbp is the point where the swing ends

* bias decoupling
XC1 vbp vdd cap_cmim w=25e-6 l=25e-6 $ holds vbp against the ring's gate kick
XC2 vbn vss cap_cmim w=25e-6 l=25e-6 $ holds vbn against the tails' drain kick
.ends replica_bias
