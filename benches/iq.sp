* quadrature bench chain

* bias and oscillator
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring
xdiv2 ck ckb rstb i ib q qb ti tib tq tqb vdd 0 div2
xiq i ib q qb out_i out_ib out_q out_qb vdd 0 iq_driver
xdivn ti nsel1 nsel0 rstb fb vdd 0 divn
* The monitor hangs on div2's tap buffers, and its XOR inputs stand in as 8 fF a
* tap, as in the oscillator sweep: each point runs on about a quarter less CPU.
Cmon_ti ti 0 8f
Cmon_tib tib 0 8f
Cmon_tq tq 0 8f
Cmon_tqb tqb 0 8f
Rmon_bias ib_mon vdd 10k

* serializer inputs
xload_i load_i out_i vdd 0 sg13g2_inv_8
xload_ib load_ib out_ib vdd 0 sg13g2_inv_8
xload_q load_q out_q vdd 0 sg13g2_inv_8
xload_qb load_qb out_qb vdd 0 sg13g2_inv_8

* wire estimates as in the loop
Cw_out_i out_i 0 20f
Cw_out_ib out_ib 0 20f
Cw_out_q out_q 0 20f
Cw_out_qb out_qb 0 20f
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_fb fb 0 15f
Cw_iin iin 0 10f
Rcp_bias ib_cp vdd 10k
Rcmp_bias ib_cmp vdd 10k

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vcontrol vcontrol 0 {control}
Rcontrol vcontrol vctrl 1k
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vnsel1 nsel1 0 {nsel1}
Vnsel0 nsel0 0 {nsel0}
Vrstb rstb 0 PWL(0 0 {release} 0 {ramp} {vdd})

* serializer input threshold
* This inverter ties its input to its output, so its operating point is the
* switching point of an sg13g2_inv_8 at the corner. It comes after every other
* device, because the kit draws mismatch in netlist order and the chain above
* must keep its draws. It has a supply of its own, because its crowbar current
* would drop the chain's vdd through Rsupply.
Vthreshold_supply threshold_vdd 0 {vdd}
xthreshold threshold threshold threshold_vdd 0 sg13g2_inv_8
