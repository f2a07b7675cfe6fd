* differential to CMOS duty buffer
.subckt duty_buffer inp inn vbn own mate out vdd vss

* input pair
XN1 left inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ small, light load on the ring
XN2 right inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ small, light load on the ring
XN3 tail vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ twice the band current, so speed tracks the ring
XP1 left left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ low gain, fast
XP2 right right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ low gain, fast

* cross-driven output stage
* The form follows Design of a CMOS PLL with a Current Pumping Algorithm for Clock
* Synchronization, section II (figure 4).
XP3 mid left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ 1:1 pull-up from the left half
XP4 mirror right vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ 1:1 copy of the right half
XN4 mirror mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ 1:1 with N5
XN5 mid mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ pull-down, 1:1 with N4 so it matches the P3 pull-up

* output inverters
XN6 own mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ small, about 4/3 of the cross pair
XP6 own mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1000e-13 as=5.1000e-13 pd=3.6800e-06 ps=3.6800e-06 $ small, about 4/3 of the cross pair
XN7 out own vss vss sg13_lv_nmos w=2.34u l=0.13u ng=2 ad=4.4460e-13 as=7.9560e-13 pd=3.1000e-06 ps=6.0400e-06 $ width trims fall against rise into 35 fF for 50 % duty
XP7 out own vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.7000e-13 as=1.0200e-12 pd=3.7600e-06 ps=7.3600e-06 $ drives the clock input and wire, 35 fF

* half of the cross-coupled pair with the other buffer
* Couple own to the other buffer so ck and ckb switch together. This cancels the
* extra mirror delay of the pull-down path, which alone skews duty by about 2 %.
XN8 own mate vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ weaker than the first inverter, so it only averages the edges
XP8 own mate vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ weaker than the first inverter, so it only averages the edges
.ends duty_buffer
