* hopquad top level
.subckt hopquad ref_in out_i out_ib out_q out_qb band2 band1 band0 fast nsel1 nsel0 cp_en preset div_rstb
+ mon_clk mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0
+ ref fb win_hi win_lo mon_cmp vdd vss

* bias currents
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd vss bias

* reference path and phase detector
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb up upb dn dnb vdd vss pfd

* pump, filter and window
xcp up upb dn dnb cp_en preset vmid ib_cp vctrl vdd vss cp
xlpf vctrl vss lpf
xwin vctrl ib_cmp vmid win_hi win_lo vdd vss wincomp

* oscillator
xvi vctrl ib_vi iin vdd vss vi
xring iin ib_ring band2 band1 band0 fast ck ckb vdd vss ring

* quadrature dividers and outputs
xdiv2 ck ckb div_rstb i ib q qb ti tib tq tqb vdd vss div2
xiq i ib q qb out_i out_ib out_q out_qb vdd vss iq_driver
xdivn ti nsel1 nsel0 div_rstb fb vdd vss divn

* quadrature monitor
xmon ti tib tq tqb mon_clk mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0
+ mon_cmp ib_mon vdd vss monitor

* wire estimates on the long nets
Cw_vctrl vctrl vss 20f
Cw_iin iin vss 10f
Cw_ref ref vss 10f
Cw_fb fb vss 10f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_i i vss 5f
Cw_ib ib vss 5f
Cw_q q vss 5f
Cw_qb qb vss 5f

* supply decoupling, 4 x 5.4 pF of MIM beside the ring and dividers
XCdec1 vdd vss cap_cmim w=60e-6 l=60e-6
XCdec2 vdd vss cap_cmim w=60e-6 l=60e-6
XCdec3 vdd vss cap_cmim w=60e-6 l=60e-6
XCdec4 vdd vss cap_cmim w=60e-6 l=60e-6
.ends hopquad
