* bias and oscillator, the ring on a rail of its own
* The ring, its band DAC, replica bias and duty buffers, and the V-I with its
* taps share the ring rail. The bias, the dividers and the controls stay on vdd,
* and the window's vctrl is a share of vdd. The loads are those of the
* oscillator sweep, and the ring rail hangs below vdd behind the same 1 ohm, so
* with no drop the deck is the sweep's.
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vring 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vring 0 ring

* clock loads as in the loop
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

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vring vdd vring {ring_drop}
Vcontrol vcontrol 0 {control}
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vrstb rstb 0 {vdd}
