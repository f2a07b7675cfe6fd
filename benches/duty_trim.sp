* duty trim loop gain

* bias and oscillator, with an offset source behind XRA
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring_stepped

* clock loads as in the oscillator sweep
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
Cmon_ti ti 0 8f
Cmon_tib tib 0 8f
Cmon_tq tq 0 8f
Cmon_tqb tqb 0 8f
Rmon_bias ib_mon vdd 10k
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_ti ti 0 25f
Cw_iin iin 0 10f
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k

* supplies and controls, band 3 at mid supply
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vcontrol vcontrol 0 {0.5*vdd}
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}
Vrstb rstb 0 {vdd}

* ring kicked off balance, the trim averages at mid supply
.ic v(xring.a)={vdd} v(xring.ab)={0.5*vdd} v(xring.ckavg)={0.5*vdd} v(xring.ckbavg)={0.5*vdd}
.nodeset v(xbias.pb)={vdd-0.55}
.option method=trap
.options klu rshunt=1e12
.save v(ck) v(ckb) v(xring.ckavg) v(xring.ckbavg)
.control
set wr_singlescale
set wr_vecnames
tran 20p 40n 0 20p
wrdata trim.txt v(ck) v(ckb) v(xring.ckavg) v(xring.ckbavg)
rusage all
quit
.endc
.end
