* div2 testbench

* supply
Vdd vdd 0 {vdd}

* 1 GHz complementary clocks through 50 ohm with 60 ps edges
Vck ck_src 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
Vckb ckb_src 0 PULSE({vdd} 0 1n 60p 60p 440p 1n)
Rck ck_src ck 50
Rckb ckb_src ckb 50
Cw_ck ck 0 10f
Cw_ckb ckb 0 10f

* reset released at 3 ns
Vrstb rstb 0 PWL(0 0 3n 0 3.1n {vdd})

* divider and the phase wires of the top level
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f

* output drivers into the serializer inputs
xiq i ib q qb out_i out_ib out_q out_qb vdd 0 iq_driver
xload_i load_i out_i vdd 0 sg13g2_inv_8
xload_ib load_ib out_ib vdd 0 sg13g2_inv_8
xload_q load_q out_q vdd 0 sg13g2_inv_8
xload_qb load_qb out_qb vdd 0 sg13g2_inv_8
Cw_out_i out_i 0 20f
Cw_out_ib out_ib 0 20f
Cw_out_q out_q 0 20f
Cw_out_qb out_qb 0 20f

* feedback divider and monitor on the taps
xdivn ti vdd 0 rstb fb vdd 0 divn
Cw_fb fb 0 15f
xmon ti tib tq tqb 0 0 vdd 0 0 0 0 0 mon_cmp mon_bias vdd 0 monitor

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p 60n 0 10p
wrdata waves.txt v(ck) v(ckb) v(i) v(ib) v(q) v(qb) v(out_i) v(out_ib) v(out_q) v(out_qb)
rusage all
quit
.endc
.end
