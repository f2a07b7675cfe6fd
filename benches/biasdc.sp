* bias supply sweep
.csparam supply={vdd}

Vdd vdd 0 DC {vdd}

* bias, each output into the diode of the block it feeds
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
Vsense_cp load_cp ib_cp 0
Vsense_vi load_vi ib_vi 0
Vsense_ring load_ring ib_ring 0
Vsense_cmp load_cmp ib_cmp 0
Vsense_mon load_mon ib_mon 0
XLoadCp load_cp load_cp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=6.08e-12 as=7.28e-12 pd=3.504e-05 ps=4.364e-05
XLoadVi load_vi load_vi vdd vdd sg13_lv_pmos w=36u l=2u ng=36 ad=6.84e-12 as=7.14e-12 pd=4.968e-05 ps=5.228e-05 $ the V-I's XMPB
XLoadRing load_ring load_ring vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=3.04e-12 as=2.72e-12 pd=1.752e-05 ps=1.736e-05 $ the band DAC's ibias diode
XLoadCmp load_cmp load_cmp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06
XLoadMon load_mon load_mon vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

.option method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* headroom of the mirrors at the corner's own supply
* XMRS is half of XMNM, so the core share taken out of ib_ring is sink_ratio
* times half of the core copy.
op
let op_ring_ua = 1e6 * i(vsense_ring)
let op_vi_ua = 1e6 * i(vsense_vi)
let op_pb = v(xbias.pb)
let op_vcasn = v(xbias.vcasn)
let margin_xmrr_mv = 1e3 * (abs(@n.xbias.xmrr.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmrr.nsg13_lv_pmos[vdss]))
let margin_xmzr_mv = 1e3 * (abs(@n.xbias.xmzr.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmzr.nsg13_lv_pmos[vdss]))
let margin_xmzg_mv = 1e3 * (abs(@n.xbias.xmzg.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmzg.nsg13_lv_pmos[vdss]))
let margin_xmcq_mv = 1e3 * (abs(@n.xbias.xmcq.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmcq.nsg13_lv_pmos[vdss]))
let margin_xmkr_mv = 1e3 * (abs(@n.xbias.xmkr.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmkr.nsg13_lv_pmos[vdss]))
let margin_xmp3_mv = 1e3 * (abs(@n.xbias.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp3.nsg13_lv_pmos[vdss]))
let margin_xmrs_mv = 1e3 * (@n.xbias.xmrs.nsg13_lv_nmos[vds] - @n.xbias.xmrs.nsg13_lv_nmos[vdss])
let margin_xmrk_mv = 1e3 * (@n.xbias.xmrk.nsg13_lv_nmos[vds] - @n.xbias.xmrk.nsg13_lv_nmos[vdss])
let margin_xmrn_mv = 1e3 * (@n.xbias.xmrn.nsg13_lv_nmos[vds] - @n.xbias.xmrn.nsg13_lv_nmos[vdss])
let margin_xmrc_mv = 1e3 * (@n.xbias.xmrc.nsg13_lv_nmos[vds] - @n.xbias.xmrc.nsg13_lv_nmos[vdss])
let margin_xmzc_mv = 1e3 * (@n.xbias.xmzc.nsg13_lv_nmos[vds] - @n.xbias.xmzc.nsg13_lv_nmos[vdss])
let margin_xmcc_mv = 1e3 * (@n.xbias.xmcc.nsg13_lv_nmos[vds] - @n.xbias.xmcc.nsg13_lv_nmos[vdss])
let margin_xmcn_mv = 1e3 * (@n.xbias.xmcn.nsg13_lv_nmos[vds] - @n.xbias.xmcn.nsg13_lv_nmos[vdss])
let margin_xm_ib_cp_mv = 1e3 * (@n.xbias.xm_ib_cp.nsg13_lv_nmos[vds] - @n.xbias.xm_ib_cp.nsg13_lv_nmos[vdss])
let margin_xc_ib_cp_mv = 1e3 * (@n.xbias.xc_ib_cp.nsg13_lv_nmos[vds] - @n.xbias.xc_ib_cp.nsg13_lv_nmos[vdss])
let margin_xmzn_mv = 1e3 * (@n.xbias.xmzn.nsg13_lv_nmos[vds] - @n.xbias.xmzn.nsg13_lv_nmos[vdss])
let margin_xm_ib_ring_mv = 1e3 * (@n.xbias.xm_ib_ring.nsg13_lv_nmos[vds] - @n.xbias.xm_ib_ring.nsg13_lv_nmos[vdss])
let margin_xc_ib_ring_mv = 1e3 * (@n.xbias.xc_ib_ring.nsg13_lv_nmos[vds] - @n.xbias.xc_ib_ring.nsg13_lv_nmos[vdss])
let margin_xm_ib_vi_mv = 1e3 * (@n.xbias.xm_ib_vi.nsg13_lv_nmos[vds] - @n.xbias.xm_ib_vi.nsg13_lv_nmos[vdss])
let margin_xc_ib_vi_mv = 1e3 * (@n.xbias.xc_ib_vi.nsg13_lv_nmos[vds] - @n.xbias.xc_ib_vi.nsg13_lv_nmos[vdss])
let op_nr = v(xbias.nr)
let sink_ua = 1e6 * @n.xbias.xmrs.nsg13_lv_nmos[ids]
let core_ua = 1e6 * @n.xbias.xmnm.nsg13_lv_nmos[ids]
let sink_ratio = sink_ua / (0.5 * core_ua)
print op_ring_ua op_vi_ua op_pb op_vcasn op_nr
let ring_copy_ratio = i(vsense_ring) / @n.xbias.xmrn.nsg13_lv_nmos[ids]
let vi_copy_ratio = i(vsense_vi) / @n.xbias.xmzn.nsg13_lv_nmos[ids]
let cp_copy_ratio = i(vsense_cp) / @n.xbias.xmcn.nsg13_lv_nmos[ids]
print sink_ua core_ua sink_ratio ring_copy_ratio vi_copy_ratio cp_copy_ratio
print margin_xmrr_mv margin_xmzr_mv margin_xmzg_mv margin_xmcq_mv margin_xmkr_mv margin_xmp3_mv
print margin_xmrs_mv margin_xmrk_mv margin_xmrc_mv margin_xmrn_mv margin_xmzc_mv margin_xmzn_mv margin_xm_ib_ring_mv margin_xc_ib_ring_mv margin_xm_ib_vi_mv margin_xc_ib_vi_mv
print margin_xmcc_mv margin_xmcn_mv margin_xm_ib_cp_mv margin_xc_ib_cp_mv

* every output over the supply range
dc Vdd 1.14 1.2601 0.02
wrdata supply.txt i(vsense_cp) i(vsense_vi) i(vsense_ring) i(vsense_cmp) i(vsense_mon)
rusage all
.endc
.end
