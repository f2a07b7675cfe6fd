* Quadrature divide-by-two

.subckt div2 ck ckb rstb i ib q qb ti tib tq tqb vdd vss

* reset inverter
XMNRST rst rstb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, rstb is static
XMPRST rst rstb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum, rstb is static

* master latch, open while ck is high
* Reset holds i low and ib high with both stacks cut, so nothing fights.
* Each node also carries an always-on twin of the other node's reset
* switch, so every pull-up and pull-down is three high and the rising
* and falling edges of a phase stay matched.
XMPIR i_top rst vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 $ feeds both pull-ups, 2x so the stack stays fast
XMPID i_pd q i_top vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ data, 2.3x the NMOS so both edges match
XMPIC i ckb i_pd vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ clock, as data
XMNIC i ck i_nd vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ clock, sets the latch delay at ss
XMNID i_nd q i_bot vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ data, as clock
XMNIR i_bot vdd vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ always on, twin of the reset switch on the other node
XMPIK i_pk ib i_top vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper, only holds the node
XMPIKC i ck i_pk vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper clock, as keeper
XMNIKC i ckb i_nk vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper clock, minimum
XMNIK i_nk ib i_bot vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper, minimum
XMNIF i rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ reset pull-down, minimum to load the node little

XMPIBR ib_top vss vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 $ always on, twin of the reset switch on the other node
XMPIBD ib_pd qb ib_top vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ data, 2.3x the NMOS so both edges match
XMPIBC ib ckb ib_pd vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ clock, as data
XMNIBC ib ck ib_nd vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ clock, sets the latch delay at ss
XMNIBD ib_nd qb ib_bot vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ data, as clock
XMNIBR ib_bot rstb vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ feeds both pull-downs, 2x so the stack stays fast
XMPIBK ib_pk i ib_top vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper, only holds the node
XMPIBKC ib ck ib_pk vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper clock, as keeper
XMNIBKC ib ckb ib_nk vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper clock, minimum
XMNIBK ib_nk i ib_bot vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper, minimum
XMPIBF ib rstb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ reset pull-up, small to load the node little

* slave latch, open while ckb is high
* It copies the master's devices so i and q see the same delay.
XMPQR q_top rst vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 $ feeds both pull-ups, 2x so the stack stays fast
XMPQD q_pd ib q_top vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ data, 2.3x the NMOS so both edges match
XMPQC q ck q_pd vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ clock, as data
XMNQC q ckb q_nd vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ clock, sets the latch delay at ss
XMNQD q_nd ib q_bot vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ data, as clock
XMNQR q_bot vdd vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ always on, twin of the reset switch on the other node
XMPQK q_pk qb q_top vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper, only holds the node
XMPQKC q ckb q_pk vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper clock, as keeper
XMNQKC q ck q_nk vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper clock, minimum
XMNQK q_nk qb q_bot vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper, minimum
XMNQF q rst vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ reset pull-down, minimum to load the node little

XMPQBR qb_top vss vdd vdd sg13_lv_pmos w=8.96u l=0.13u ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 $ always on, twin of the reset switch on the other node
XMPQBD qb_pd i qb_top vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ data, 2.3x the NMOS so both edges match
XMPQBC qb ck qb_pd vdd sg13_lv_pmos w=5.04u l=0.13u ng=4 ad=9.576e-13 as=1.336e-12 pd=6.56e-06 ps=9.68e-06 $ clock, as data
XMNQBC qb ckb qb_nd vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ clock, sets the latch delay at ss
XMNQBD qb_nd i qb_bot vss sg13_lv_nmos w=2.22u l=0.13u ng=3 ad=5.624e-13 as=5.032e-13 pd=4.48e-06 ps=4.32e-06 $ data, as clock
XMNQBR qb_bot rstb vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ feeds both pull-downs, 2x so the stack stays fast
XMPQBK qb_pk q qb_top vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper, only holds the node
XMPQBKC qb ckb qb_pk vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ keeper clock, as keeper
XMNQBKC qb ck qb_nk vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper clock, minimum
XMNQBK qb_nk q qb_bot vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ keeper, minimum
XMPQBF qb rstb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ reset pull-up, small to load the node little

* tap buffers, one per phase so every phase carries the same load
XMNIT1 tap_i i vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, to load the phase little
XMPIT1 tap_i i vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum with the kit's P/N ratio
XMNIT2 ti tap_i vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, drives a monitor input and, on ti, the divn clock
XMPIT2 ti tap_i vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, as NMOS
XMNIBT1 tap_ib ib vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, to load the phase little
XMPIBT1 tap_ib ib vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum with the kit's P/N ratio
XMNIBT2 tib tap_ib vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, drives a monitor input and, on ti, the divn clock
XMPIBT2 tib tap_ib vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, as NMOS
XMNQT1 tap_q q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, to load the phase little
XMPQT1 tap_q q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum with the kit's P/N ratio
XMNQT2 tq tap_q vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, drives a monitor input and, on ti, the divn clock
XMPQT2 tq tap_q vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, as NMOS
XMNQBT1 tap_qb qb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ minimum, to load the phase little
XMPQBT1 tap_qb qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ minimum with the kit's P/N ratio
XMNQBT2 tqb tap_qb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, drives a monitor input and, on ti, the divn clock
XMPQBT2 tqb tap_qb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, as NMOS

* wire to each tap buffer, estimated
Cw_i i vss 5f $ wire estimate, about 40 um
Cw_ib ib vss 5f $ wire estimate, about 40 um
Cw_q q vss 5f $ wire estimate, about 40 um
Cw_qb qb vss 5f $ wire estimate, about 40 um

.ends div2
