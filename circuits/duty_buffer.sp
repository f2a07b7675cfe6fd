* differential to CMOS duty buffer
.subckt duty_buffer inp inn vbn out vdd vss

* input pair
XN1 left inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ light load on the ring
XN2 right inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ light load on the ring
XN3 tail vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ tail tracks the ring current
XP1 left left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ diode load
XP2 right right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ diode load

* cross-driven output stage
XP3 mid left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ pull-up from the left half
XP4 mirror right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ right half into the NMOS mirror
XN4 mirror mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror diode
XN5 mid mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ pull-down, sized against P3 for equal edges

* output inverters
XN6 midb mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ first inverter
XP6 midb mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1000e-13 as=5.1000e-13 pd=3.6800e-06 ps=3.6800e-06 $ first inverter
XN7 out midb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ drives 35 fF
XP7 out midb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.7000e-13 as=1.0200e-12 pd=3.7600e-06 ps=7.3600e-06 $ drives 35 fF
.ends duty_buffer
