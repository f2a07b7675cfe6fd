* ring supply ripple, frozen-state transfer from each supply to the ring's bias lines
{includes}

* ring with each of its parts on a supply of its own, written by hopquad.ripple from the ring cell
{split_ring}

* bias, V-I and ring, every part on its own supply
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vsup_bias 0 bias
xvi vctrl ib_vi iin vsup_vi 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb {ring_supplies} 0 ring_split
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k
Rmon_bias ib_mon vdd 10k
Cw_iin iin 0 10f
Cload_ck ck 0 20f $ about the div2 input and its wire
Cload_ckb ckb 0 20f $ about the div2 input and its wire

* supplies, one AC source switched on at a time
Vsupply vdd 0 {vdd}
{supplies}

* vctrl and band held at the lock point
Vcontrol vctrl 0 {control}
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}

* ring nodes held at one state of the running cycle
{holds}

.nodeset v(xbias.pb)={bias_gate}
{options}
.control
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc
.end
