* differential to CMOS duty buffer
.subckt duty_buffer inp inn vbn own mate out trim trimb vdd vss

* input pair and tail
XN1 left inp tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6000e-13 as=1.0600e-12 pd=5.5200e-06 ps=8.1200e-06 $ wide and short: low overdrive keeps the mirror errors small at the input, and each ring node gains only about 3 fF
XN2 right inn tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6000e-13 as=1.0600e-12 pd=5.5200e-06 ps=8.1200e-06 $ as N1
XN3 tail vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=1.2160e-11 as=1.3360e-11 pd=7.0080e-05 ps=7.8680e-05 $ 16 fingers of the fixed diode on vbnf, so the wide mirrors below stay fast
XP1 left left vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ twice the minimum length and 16 times the area of the first design, for matching to P3
XP2 right right vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ as P1, matched to P4

* cross-driven output stage
* The form follows Design of a CMOS PLL with a Current Pumping Algorithm for Clock
* Synchronization, section II (figure 4).
* The mid node compares the P3 and N5 copies of the two branch currents, so any
* error in those copies moves its crossing and the duty. Their mismatch set most of
* the quadrature error, and N4 and N5 are sized for it first.
XP3 mid left vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ 1:1 pull-up from the left half, as P1
XP4 mirror right vdd vdd sg13_lv_pmos w=16u l=0.26u ng=8 ad=3.0400e-12 as=3.6400e-12 pd=1.9040e-05 ps=2.3640e-05 $ 1:1 copy of the right half, as P2
XN4 mirror mirror vss vss sg13_lv_nmos w=8u l=0.78u ng=8 ad=1.5200e-12 as=1.8200e-12 pd=1.1040e-05 ps=1.3640e-05 $ long, at high overdrive for current matching, the largest term in the first design
XN5 mid mirror vss vss sg13_lv_nmos w=8u l=0.78u ng=8 ad=1.5200e-12 as=1.8200e-12 pd=1.1040e-05 ps=1.3640e-05 $ pull-down, 1:1 with N4

* output inverters
XN6 own mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6000e-13 as=1.0600e-12 pd=5.5200e-06 ps=8.1200e-06 $ about 4/3 of the cross pair, short to keep mid light
XP6 own mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.1400e-12 as=1.5900e-12 pd=7.5200e-06 ps=1.1120e-05 $ about 4/3 of the cross pair, short to keep mid light
XN7 out own vss vss sg13_lv_nmos w=5.4u l=0.13u ng=4 ad=1.0260e-12 as=1.4310e-12 pd=6.9200e-06 ps=1.0220e-05 $ width trims fall against rise into 35 fF for 50 % duty
XP7 out own vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.1400e-12 as=1.5900e-12 pd=7.5200e-06 ps=1.1120e-05 $ drives the clock input and wire, 35 fF, with fast edges

* half of the cross-coupled pair with the other buffer
* Couple own to the other buffer so ck and ckb switch together. This cancels the
* extra mirror delay of the pull-down path, which alone skews duty by about 2 %.
* A pair at 0.35 of the first inverter, which can't hold own against mid, made
* the ten-cycle loop run at ss and 125 C stop correcting, so this stays.
XN8 own mate vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.6240e-13 as=7.8440e-13 pd=4.4800e-06 ps=6.5600e-06 $ weaker than the first inverter, so it only averages the edges
XP8 own mate vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.5120e-13 as=1.1872e-12 pd=6.0000e-06 ps=8.8400e-06 $ weaker than the first inverter, so it only averages the edges

* duty trim
* A pair driven by the averages of the two outputs steers current between the
* branches. Its loop gain is only 2.1 to 2.8 (make duty-trim at tt, ss and ff),
* so a quarter to a third of the buffer's own duty error remains, and the pair's
* offset adds to it. Its tail is small against XN3, so a trim that starts from
* the wrong rail only skews the duty and never stops the buffer.
XN9 right trim ttail vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide for gain at low overdrive, long so its offset, the duty error left over, stays small
XN10 left trimb ttail vss sg13_lv_nmos w=32u l=1u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ as N9
XN11 ttail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ eight fingers of the fixed diode, half of XN3, for loop gain
.ends duty_buffer
