* ring frequency gain to its bias lines and supply
{includes}

* bias and V-I on the shared supply, ring on a supply of its own
* The ring's supply has no 1 ohm in series, so at one vctrl the ring runs about
* 0.3 % faster than in the oscillator sweep (902.6 against 900 MHz at tt).
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vring 0 ring

* clock loads as in the oscillator sweep
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
xmon ti tib tq tqb 0 0 vdd 0 0 0 0 0 cmp ib_mon vdd 0 monitor
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_ti ti 0 25f
Cw_iin iin 0 10f
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vring vring 0 {vdd}
Vcontrol vcontrol 0 {control}
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vrstb rstb 0 {vdd}

* held bias lines
{holds}

* Start the ring off balance and seed the bias core, as the oscillator sweep does.
.ic v(xring.a)={vdd} v(xring.ab)={half} v(xring.ckavg)={half} v(xring.ckbavg)={half}
.nodeset v(xbias.pb)={bias_gate}
.option method=trap
{options}
.save {saves}
.control
set wr_singlescale
set wr_vecnames
{runs}
rusage all
quit
.endc
.end
