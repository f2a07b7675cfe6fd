* bias, reference path, pump and filter as in the top level
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
xrefbuf ref_in ref vdd 0 refbuf
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb cp_en preset vmid ib_cp vctrl vdd 0 cp
xlpf vctrl 0 lpf
xwin vctrl ib_cmp vmid win_hi win_lo vdd 0 wincomp
xvi vctrl ib_vi vi_out vdd 0 vi

* V-I output into the ring's band DAC and replica bias
* The behavioural ring follows the current in Vsense, so the V-I's own
* transfer and dynamics stay in the loop.
Vsense iin vi_out 0
xdac iin ib_ring band2 band1 band0 vbn ifix vdd 0 band_dac
xreplica vbn ifix vbnf vbp 0 vdd 0 replica_bias
Rmon_bias ib_mon vdd 10k

* wire estimates of the top level
Cw_vctrl vctrl 0 20f
Cw_iin iin 0 10f
Cw_ref_top ref 0 10f
Cw_fb_top fb 0 10f
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Cw_fb fb 0 15f
Cw_ref ref 0 10f
XCdec1 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec2 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec3 vdd 0 cap_cmim w=60e-6 l=60e-6
XCdec4 vdd 0 cap_cmim w=60e-6 l=60e-6

* supplies and controls
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}
Vpreset preset 0 0
