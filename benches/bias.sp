* bias testbench
.csparam supply={vdd}

* supply, full for the operating point and ramped from zero in 1 us for power-up
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})

* rst_n released with the supply, as by a host that ties it high
* Nothing here takes rst_n. It marks the start of the logic's start-up hold.
Vrst rst_n 0 DC {vdd} PWL(0 0 1u {vdd})

* bias, every output into a diode load through a current sense
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
Vsense_cp load_cp ib_cp 0
Vsense_vi load_vi ib_vi 0
Vsense_ring load_ring ib_ring 0
Vsense_cmp load_cmp ib_cmp 0
Vsense_mon load_mon ib_mon 0
XLoadCp load_cp load_cp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=6.08e-12 as=7.28e-12 pd=3.504e-05 ps=4.364e-05
XLoadVi load_vi load_vi vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadRing load_ring load_ring vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadCmp load_cmp load_cmp vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06
XLoadMon load_mon load_mon vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

.option method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating point at full supply from ngspice's own start
op
print i(vsense_cp) i(vsense_vi) i(vsense_ring) i(vsense_cmp) i(vsense_mon) v(xbias.pb) v(xbias.gcp)
let op_cp_ua = 1e6 * i(vsense_cp)
let op_vi_ua = 1e6 * i(vsense_vi)
let op_ring_ua = 1e6 * i(vsense_ring)
let op_cmp_ua = 1e6 * i(vsense_cmp)
let op_mon_ua = 1e6 * i(vsense_mon)
let op_pb = v(xbias.pb)
print op_cp_ua op_vi_ua op_ring_ua op_cmp_ua op_mon_ua op_pb

* power-up from zero supply, on past the end of the start-up hold
tran 5n 45u 0 5n
wrdata waves.txt v(rst_n) i(vsense_cp) i(vsense_vi) i(vsense_ring) i(vsense_cmp) i(vsense_mon) v(xbias.pb)
rusage all
.endc
.end
