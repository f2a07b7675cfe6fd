* Quadrature output drivers

.subckt iq_driver i ib q qb out_i out_ib out_q out_qb vdd vss

* i chain
XMNI1 drive_i i vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, light load on the divider
XMPI1 drive_i i vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, kit P/N ratio
XMNI2 out_i drive_i vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ 6x, fanout near 3 into inv_8 and wire
XMPI2 out_i drive_i vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277e-12 as=1.613e-12 pd=9e-06 ps=1.184e-05 $ 6x, kit P/N ratio

* ib chain
XMNIB1 drive_ib ib vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, light load on the divider
XMPIB1 drive_ib ib vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, kit P/N ratio
XMNIB2 out_ib drive_ib vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ 6x, fanout near 3 into inv_8 and wire
XMPIB2 out_ib drive_ib vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277e-12 as=1.613e-12 pd=9e-06 ps=1.184e-05 $ 6x, kit P/N ratio

* q chain
XMNQ1 drive_q q vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, light load on the divider
XMPQ1 drive_q q vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, kit P/N ratio
XMNQ2 out_q drive_q vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ 6x, fanout near 3 into inv_8 and wire
XMPQ2 out_q drive_q vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277e-12 as=1.613e-12 pd=9e-06 ps=1.184e-05 $ 6x, kit P/N ratio

* qb chain
XMNQB1 drive_qb qb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06 $ 2x, light load on the divider
XMPQB1 drive_qb qb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 $ 2x, kit P/N ratio
XMNQB2 out_qb drive_qb vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=8.436e-13 as=1.066e-12 pd=6.72e-06 ps=8.8e-06 $ 6x, fanout near 3 into inv_8 and wire
XMPQB2 out_qb drive_qb vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=1.277e-12 as=1.613e-12 pd=9e-06 ps=1.184e-05 $ 6x, kit P/N ratio

.ends iq_driver
