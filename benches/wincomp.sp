* wincomp testbench
.csparam supply={vdd}

* supply
Vdd vdd 0 {vdd}

* bias, with the unused outputs on diode loads
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
XLoadCp ib_cp ib_cp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=6.08e-12 as=7.28e-12 pd=3.504e-05 ps=4.364e-05
XLoadVi ib_vi ib_vi vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadRing ib_ring ib_ring vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadMon ib_mon ib_mon vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

* control voltage, 0.33 to 0.67 vdd and back at about 0.08 mV/ns
Vramp ramp 0 PWL(0 {0.33*vdd} 0.3u {0.33*vdd} 5.7u {0.67*vdd} 6.0u {0.67*vdd} 11.4u {0.33*vdd})
Rramp ramp vctrl 1k
Cw_vctrl vctrl 0 20f

* comparator, its outputs into the logic's synchronisers
xwin vctrl ib_cmp vmid win_hi win_lo vdd 0 wincomp
xsync_hi hi_sync win_hi vdd 0 sg13g2_inv_1
xsync_lo lo_sync win_lo vdd 0 sg13g2_inv_1
Cw_hi win_hi 0 10f
Cw_lo win_lo 0 10f
Cw_vmid vmid 0 20f

* logic threshold for the measures
Rhalf1 vdd half 100k
Rhalf2 half 0 100k

.option method=trap
.control
tran 1n 11.4u 0 2n

* read the ladder
meas tran tap_hi find v(xwin.taphi) at=0.2u
meas tran tap_lo find v(xwin.taplo) at=0.2u
meas tran vmid find v(vmid) at=0.2u

* trip points on the way up and down
meas tran hi_up find v(vctrl) when v(win_hi)=v(half) rise=1
meas tran hi_down find v(vctrl) when v(win_hi)=v(half) fall=1
meas tran lo_up find v(vctrl) when v(win_lo)=v(half) fall=1
meas tran lo_down find v(vctrl) when v(win_lo)=v(half) rise=1

* report against the ladder
let tap_hi_ratio = tap_hi / supply
let tap_lo_ratio = tap_lo / supply
let vmid_ratio = vmid / supply
let hi_up_mv = 1000 * (hi_up - tap_hi)
let hi_down_mv = 1000 * (hi_down - tap_hi)
let lo_up_mv = 1000 * (lo_up - tap_lo)
let lo_down_mv = 1000 * (lo_down - tap_lo)
let hi_hysteresis_mv = hi_up_mv - hi_down_mv
let lo_hysteresis_mv = lo_up_mv - lo_down_mv
print tap_hi_ratio
print tap_lo_ratio
print vmid_ratio
print hi_up_mv
print hi_down_mv
print lo_up_mv
print lo_down_mv
print hi_hysteresis_mv
print lo_hysteresis_mv
rusage all
quit
.endc
.end
