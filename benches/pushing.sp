* ring supply pushing
.csparam supply={vdd}

* bias on a supply of its own, so that it can follow vdd or be held
Vbias vbias 0 {vdd}
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vbias 0 bias
Rcp_bias ib_cp vbias 10k
Rcmp_bias ib_cmp vbias 10k
Rmon_bias ib_mon vbias 10k

* V-I and ring at a fixed vctrl in band 3
Vsupply vdd 0 {vdd}
Vcontrol vctrl 0 0.6
xvi vctrl ib_vi iin vdd 0 vi
xring iin ib_ring 0 vdd vdd 0 ck ckb vdd 0 ring
Cload_ck ck 0 20f $ about the div2 input and its wire
Cload_ckb ckb 0 20f $ about the div2 input and its wire

* Start the ring off balance and seed the bias core, as the oscillator sweep does.
.ic v(xring.a)={vdd} v(xring.ab)={0.5*vdd} v(xring.ckavg)={0.5*vdd} v(xring.ckbavg)={0.5*vdd}
.nodeset v(xbias.pb)={vdd-0.55}
.option method=trap
.options klu rshunt=1e12
.save v(ck)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* bias on the ring's supply, then held at 1.2 V
alter vsupply dc = 1.14
alter vbias dc = 1.14
tran 20p 13n 0 20p
wrdata push_follow_114.txt v(ck)
echo pushing follow_114 done
alter vsupply dc = 1.2
alter vbias dc = 1.2
tran 20p 13n 0 20p
wrdata push_follow_120.txt v(ck)
echo pushing follow_120 done
alter vsupply dc = 1.26
alter vbias dc = 1.26
tran 20p 13n 0 20p
wrdata push_follow_126.txt v(ck)
echo pushing follow_126 done
alter vsupply dc = 1.14
alter vbias dc = 1.2
tran 20p 13n 0 20p
wrdata push_held_114.txt v(ck)
echo pushing held_114 done
alter vsupply dc = 1.26
alter vbias dc = 1.2
tran 20p 13n 0 20p
wrdata push_held_126.txt v(ck)
echo pushing held_126 done
rusage all
.endc
.end
