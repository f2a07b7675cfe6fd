* Feedback divider by 8, 9 or 10

.subckt divn clk nsel1 nsel0 rstb fb vdd vss

* clock buffer
XMNCK1 clk_mid clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, light load on the tap
XMPCK1 clk_mid clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMNCK2 clk_int clk_mid vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 $ 4x, drives five flip-flops
XMPCK2 clk_int clk_mid vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 $ 4x, kit P/N ratio

* divide by 8 when nsel is 00
XMPM8A m8_mid nsel1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ static control, minimum
XMPM8B mode8 nsel0 m8_mid vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ static control, minimum
XMNM8A mode8 nsel1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ static control, minimum
XMNM8B mode8 nsel0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ static control, minimum

* reset inverter
XMNRST rst rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ static, minimum
XMPRST rst rstb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ static, minimum

* Johnson feedback, d0 = not(((q4 or mode8) and (q3 or nsel1)) or rst)
* Five flip-flops divide by 10. Mode8 drops q4 to give 8, and with neither
* mode the state skips 00000 to give 9. Holding d0 low in reset keeps
* stage 0 from firing when rstb rises while clk is high.
XMND0A d0 q4 n0 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMND0B d0 mode8 n0 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMND0C n0 q3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMND0D n0 nsel1 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMND0R d0 rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ reset only, minimum
XMPD0R p2 rst vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=3 ad=8.512e-13 as=7.616e-13 pd=6e-06 ps=5.84e-06 $ 3x, in series with the whole pull-up
XMPD0A p0 q4 p2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the two-high stack
XMPD0B d0 mode8 p0 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the two-high stack
XMPD0C p1 q3 p2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the two-high stack
XMPD0D d0 nsel1 p1 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the two-high stack

* shift register, cleared to 00000
* flip-flop 0
XMP0A a0 d0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMP0B x0 clk_int a0 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMN0A x0 d0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum
XMP0C y0 clk_int vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ precharge of y, minimum
XMN0B y0 x0 b0 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, y must fall before the output stage acts
XMN0C b0 clk_int vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, as above
XMP0D qb0 y0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMN0D qb0 clk_int c0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, a weak stack limits the glitch on qb
XMN0E c0 y0 e0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, as above
XMN0F e0 rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ clear cuts the pull-down, minimum
XMP0E qb0 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clear pull-up, small since it only holds qb
XMN0G q0 qb0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ output inverter, minimum
XMP0G q0 qb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ output inverter, minimum

* flip-flop 1
XMP1A a1 q0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMP1B x1 clk_int a1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMN1A x1 q0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum
XMP1C y1 clk_int vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ precharge of y, minimum
XMN1B y1 x1 b1 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, y must fall before the output stage acts
XMN1C b1 clk_int vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, as above
XMP1D qb1 y1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMN1D qb1 clk_int c1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, a weak stack limits the glitch on qb
XMN1E c1 y1 e1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, as above
XMN1F e1 rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ clear cuts the pull-down, minimum
XMP1E qb1 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clear pull-up, small since it only holds qb
XMN1G q1 qb1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ output inverter, minimum
XMP1G q1 qb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ output inverter, minimum

* flip-flop 2, input q1 or (q0 and q2)
* The extra term is zero on every state of the count. Elsewhere it fills a
* zero that sits between ones at q0 and q2, which merges the runs, so an upset
* returns to the count within one cycle of it (five clocks at 8, four at 9,
* ten at 10).
XMP2A a2 q1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the three-high stack
XMP2K a2c q0 a2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the three-high stack
XMP2L a2c q2 a2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the three-high stack
XMP2B x2 clk_int a2c vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x for the three-high stack
XMN2A x2 q1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum
XMN2K x2 q0 m2 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMN2L m2 q2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x for the two-high stack
XMP2C y2 clk_int vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ precharge of y, minimum
XMN2B y2 x2 b2 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, y must fall before the output stage acts
XMN2C b2 clk_int vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, as above
XMP2D qb2 y2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMN2D qb2 clk_int c2 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, a weak stack limits the glitch on qb
XMN2E c2 y2 e2 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, as above
XMN2F e2 rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ clear cuts the pull-down, minimum
XMP2E qb2 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clear pull-up, small since it only holds qb
XMN2G q2 qb2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ output inverter, minimum
XMP2G q2 qb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ output inverter, minimum

* flip-flop 3
XMP3A a3 q2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMP3B x3 clk_int a3 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMN3A x3 q2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum
XMP3C y3 clk_int vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ precharge of y, minimum
XMN3B y3 x3 b3 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, y must fall before the output stage acts
XMN3C b3 clk_int vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, as above
XMP3D qb3 y3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMN3D qb3 clk_int c3 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, a weak stack limits the glitch on qb
XMN3E c3 y3 e3 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, as above
XMN3F e3 rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ clear cuts the pull-down, minimum
XMP3E qb3 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clear pull-up, small since it only holds qb
XMN3G q3 qb3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ output inverter, minimum
XMP3G q3 qb3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ output inverter, minimum

* flip-flop 4
XMP4A a4 q3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMP4B x4 clk_int a4 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ pull-up of x, minimum
XMN4A x4 q3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum
XMP4C y4 clk_int vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ precharge of y, minimum
XMN4B y4 x4 b4 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, y must fall before the output stage acts
XMN4C b4 clk_int vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, as above
XMP4D qb4 y4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum
XMN4D qb4 clk_int c4 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, a weak stack limits the glitch on qb
XMN4E c4 y4 e4 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, as above
XMN4F e4 rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ clear cuts the pull-down, minimum
XMP4E qb4 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clear pull-up, small since it only holds qb
XMN4G q4 qb4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ output inverter, minimum
XMP4G q4 qb4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ output inverter, minimum

* fb buffer
XMNFB fb qb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, drives the PFD and logic
XMPFB fb qb0 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, kit P/N ratio

.ends divn
