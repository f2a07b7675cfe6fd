* Reference clock squarer

.subckt refbuf ref_in ref vdd vss

* input stage, small to keep the pin load light
XInputN sq ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ threshold near vdd/2 so the 300 ps input edge sets no duty error
XInputP sq ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ threshold near vdd/2 so the 300 ps input edge sets no duty error

* output driver
XDriveN ref sq vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ about 30 ps edges into the PFD and the logic
XDriveP ref sq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ about 30 ps edges into the PFD and the logic

.ends refbuf
