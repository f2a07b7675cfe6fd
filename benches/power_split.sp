* hopquad supply power by block

* top level with each block on its own supply
* Every block's supply pin takes a 0 V source from the common rail, so that
* source carries the block's current alone. The instances follow circuits/hopquad.sp,
* and tests/test_power.py fails when the two differ.
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd_bias 0 bias
xrefbuf ref_in ref vdd_refbuf 0 refbuf
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp vctrl vdd_cp 0 cp
xlpf vctrl 0 lpf
xwin vctrl ib_cmp vmid win_hi win_lo vdd_wincomp 0 wincomp
xvi vctrl ib_vi iin vdd_vi 0 vi
xring iin ib_ring band2 band1 band0 fast ck ckb vdd_dac vdd_replica vdd_cells vdd_duty 0 ring_split
xdiv2 ck ckb div_rstb i ib q qb ti tib tq tqb vdd_div2 0 div2
xiq i ib q qb out_i out_ib out_q out_qb vdd_iq 0 iq_driver
xdivn ti nsel1 nsel0 div_rstb fb vdd_divn 0 divn
xmon ti tib tq tqb mon_clk mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1 mon_code0
+ mon_cmp ib_mon vdd_monitor 0 monitor

* wire estimates and decoupling of the top level
Cw_vctrl vctrl 0 20f
Cw_iin iin 0 10f
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Cw_i i 0 5f
Cw_ib ib 0 5f
Cw_q q 0 5f
Cw_qb qb 0 5f
XCdec1 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec2 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec3 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec4 vdd 0 cap_cmim w=60e-6 l=60e-6

* ring with its parts on their own supplies
* The same instances as circuits/ring.sp, with the supply split into the band
* DAC, the replica bias, the delay cells, and the duty buffers with their trim.
.subckt ring_split iin ibias band2 band1 band0 fast ck ckb vdd_dac vdd_replica vdd_cells vdd_duty vss
Xdac iin ibias band2 band1 band0 vbn ifix vdd_dac vss band_dac
Xbias vbn ifix vbnf vbp fast vdd_replica vss replica_bias
Xcell1 a ab b bb vbp vbn vbnf vdd_cells vss delay_cell
Xcell2 b bb c cb vbp vbn vbnf vdd_cells vss delay_cell
Xcell3 c cb ab a vbp vbn vbnf vdd_cells vss delay_cell
Xbufck a ab vbnf ckpre ckbpre ck ckavg ckbavg vdd_duty vss duty_buffer
Xbufckb ab a vbnf ckbpre ckpre ckb ckbavg ckavg vdd_duty vss duty_buffer
XRA ck ckavg vss rppd w=1u l=19u b=0
XCA ckavg vss cap_cmim w=10u l=10u
XRB ckb ckbavg vss rppd w=1u l=19u b=0
XCB ckbavg vss cap_cmim w=10u l=10u
Cw_a a vss 10.4f
Cw_ab ab vss 10.4f
Cc_a a ab 5.2f
Cw_b b vss 6f
Cw_bb bb vss 6f
Cc_b b bb 3f
Cw_c c vss 6f
Cw_cb cb vss 6f
Cc_c c cb 3f
Cw_ck ck vss 8f
Cw_ckb ckb vss 8f
Cc_ck ck ckb 4f
Cw_vbn vbn vss 16f
Cw_vbnf vbnf vss 16f
Cw_vbp vbp vss 12f
.ends ring_split

* block supplies
Vsupply vdd 0 {vdd}
Vp_bias vdd vdd_bias 0
Vp_refbuf vdd vdd_refbuf 0
Vp_pfd vdd vdd_pfd 0
Vp_cp vdd vdd_cp 0
Vp_wincomp vdd vdd_wincomp 0
Vp_vi vdd vdd_vi 0
Vp_dac vdd vdd_dac 0
Vp_replica vdd vdd_replica 0
Vp_cells vdd vdd_cells 0
Vp_duty vdd vdd_duty 0
Vp_div2 vdd vdd_div2 0
Vp_iq vdd vdd_iq 0
Vp_divn vdd vdd_divn 0
Vp_monitor vdd vdd_monitor 0

* reference through 50 ohm, pump off, vctrl preset to vmid
* N = 18 on band 4, the typical corner's lock band, with the dividers released
* at 2 ns as the logic does. The monitor is idle.
Vref ref_src 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Rref ref_src ref_in 50
Cpin ref_in 0 0.5p
Vband2 band2 0 {vdd}
Vband1 band1 0 0
Vband0 band0 0 0
Vfast fast 0 0
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 {vdd}
Vrstb div_rstb 0 PWL(0 0 2n 0 2.05n {vdd})
Vcp_en cp_en 0 0
Vpreset preset 0 {vdd}
Vmon_clk mon_clk 0 0
Vmon_swap mon_swap 0 0
Vcode5 mon_code5 0 0
Vcode4 mon_code4 0 0
Vcode3 mon_code3 0 0
Vcode2 mon_code2 0 0
Vcode1 mon_code1 0 0
Vcode0 mon_code0 0 0

* start the ring off balance and the bias core near its operating point
.nodeset v(xbias.pb)={bias_gate}
.ic v(xring.a)={vdd} v(xring.ab)={half} v(xring.ckavg)={half} v(xring.ckbavg)={half}

.options klu
.option method=trap

.control
set wr_singlescale
tran 20p 160n 0 20p

* average over three reference cycles after 100 ns of settling
meas tran ck_span trig v(ck) val={half} td=100n rise=1 targ v(ck) val={half} td=100n rise=51
meas tran fb_period trig v(fb) val={half} td=100n rise=1 targ v(fb) val={half} td=100n rise=2
meas tran i_total avg i(vsupply) from=100n to=160n
meas tran i_bias avg i(vp_bias) from=100n to=160n
meas tran i_refbuf avg i(vp_refbuf) from=100n to=160n
meas tran i_pfd avg i(vp_pfd) from=100n to=160n
meas tran i_cp avg i(vp_cp) from=100n to=160n
meas tran i_wincomp avg i(vp_wincomp) from=100n to=160n
meas tran i_vi avg i(vp_vi) from=100n to=160n
meas tran i_dac avg i(vp_dac) from=100n to=160n
meas tran i_replica avg i(vp_replica) from=100n to=160n
meas tran i_cells avg i(vp_cells) from=100n to=160n
meas tran i_duty avg i(vp_duty) from=100n to=160n
meas tran i_div2 avg i(vp_div2) from=100n to=160n
meas tran i_iq avg i(vp_iq) from=100n to=160n
meas tran i_divn avg i(vp_divn) from=100n to=160n
meas tran i_monitor avg i(vp_monitor) from=100n to=160n

* print power in mW, the supply's current flowing out of its plus node
let f_ck = 50 / ck_span / 1e6
let f_fb = 1 / fb_period / 1e6
echo "ring_mhz = $&f_ck"
echo "fb_mhz = $&f_fb"
let p_total = -{vdd} * i_total * 1e3
let p_bias = {vdd} * i_bias * 1e3
let p_refbuf = {vdd} * i_refbuf * 1e3
let p_pfd = {vdd} * i_pfd * 1e3
let p_cp = {vdd} * i_cp * 1e3
let p_wincomp = {vdd} * i_wincomp * 1e3
let p_vi = {vdd} * i_vi * 1e3
let p_dac = {vdd} * i_dac * 1e3
let p_replica = {vdd} * i_replica * 1e3
let p_cells = {vdd} * i_cells * 1e3
let p_duty = {vdd} * i_duty * 1e3
let p_div2 = {vdd} * i_div2 * 1e3
let p_iq = {vdd} * i_iq * 1e3
let p_divn = {vdd} * i_divn * 1e3
let p_monitor = {vdd} * i_monitor * 1e3
let p_sum = p_bias + p_refbuf + p_pfd + p_cp + p_wincomp + p_vi + p_dac + p_replica + p_cells + p_duty + p_div2 + p_iq + p_divn + p_monitor
echo "power_bias_mw = $&p_bias"
echo "power_refbuf_mw = $&p_refbuf"
echo "power_pfd_mw = $&p_pfd"
echo "power_cp_mw = $&p_cp"
echo "power_wincomp_mw = $&p_wincomp"
echo "power_vi_mw = $&p_vi"
echo "power_band_dac_mw = $&p_dac"
echo "power_replica_bias_mw = $&p_replica"
echo "power_delay_cells_mw = $&p_cells"
echo "power_duty_buffers_mw = $&p_duty"
echo "power_div2_mw = $&p_div2"
echo "power_iq_driver_mw = $&p_iq"
echo "power_divn_mw = $&p_divn"
echo "power_monitor_mw = $&p_monitor"
echo "power_sum_mw = $&p_sum"
echo "power_total_mw = $&p_total"
quit
.endc
.end
