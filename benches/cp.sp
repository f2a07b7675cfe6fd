* cp testbench
.csparam supply={vdd}

* supply
Vdd vdd 0 {vdd}

* bias, with the unused outputs on diode loads
xbias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd 0 bias
XLoadVi ib_vi ib_vi vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadRing ib_ring ib_ring vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadMon ib_mon ib_mon vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

* reference and feedback, each through 50 ohm, the pin load and a reference buffer
* The feedback period is 5 ps longer, so the phase error steps by +5 ps a cycle,
* from -75 ps at the first edge through zero at the sixteenth.
Vref ref_src 0 PULSE(0 {vdd} 9.85n 300p 300p 9.7n 20n)
Rref ref_src ref_in 50
Cref ref_in 0 0.5p
xrefbuf ref_in ref vdd 0 refbuf
* fb edges, each 5 ps later in its cycle than the one before
.param fb0=9.925n slip=20.005n
Vfb fb_src 0 PWL(0 0
+ {fb0+0*slip-150p} 0 {fb0+0*slip+150p} {vdd} {fb0+0*slip+9.85n} {vdd} {fb0+0*slip+10.15n} 0
+ {fb0+1*slip-150p} 0 {fb0+1*slip+150p} {vdd} {fb0+1*slip+9.85n} {vdd} {fb0+1*slip+10.15n} 0
+ {fb0+2*slip-150p} 0 {fb0+2*slip+150p} {vdd} {fb0+2*slip+9.85n} {vdd} {fb0+2*slip+10.15n} 0
+ {fb0+3*slip-150p} 0 {fb0+3*slip+150p} {vdd} {fb0+3*slip+9.85n} {vdd} {fb0+3*slip+10.15n} 0
+ {fb0+4*slip-150p} 0 {fb0+4*slip+150p} {vdd} {fb0+4*slip+9.85n} {vdd} {fb0+4*slip+10.15n} 0
+ {fb0+5*slip-150p} 0 {fb0+5*slip+150p} {vdd} {fb0+5*slip+9.85n} {vdd} {fb0+5*slip+10.15n} 0
+ {fb0+6*slip-150p} 0 {fb0+6*slip+150p} {vdd} {fb0+6*slip+9.85n} {vdd} {fb0+6*slip+10.15n} 0
+ {fb0+7*slip-150p} 0 {fb0+7*slip+150p} {vdd} {fb0+7*slip+9.85n} {vdd} {fb0+7*slip+10.15n} 0
+ {fb0+8*slip-150p} 0 {fb0+8*slip+150p} {vdd} {fb0+8*slip+9.85n} {vdd} {fb0+8*slip+10.15n} 0
+ {fb0+9*slip-150p} 0 {fb0+9*slip+150p} {vdd} {fb0+9*slip+9.85n} {vdd} {fb0+9*slip+10.15n} 0
+ {fb0+10*slip-150p} 0 {fb0+10*slip+150p} {vdd} {fb0+10*slip+9.85n} {vdd} {fb0+10*slip+10.15n} 0
+ {fb0+11*slip-150p} 0 {fb0+11*slip+150p} {vdd} {fb0+11*slip+9.85n} {vdd} {fb0+11*slip+10.15n} 0
+ {fb0+12*slip-150p} 0 {fb0+12*slip+150p} {vdd} {fb0+12*slip+9.85n} {vdd} {fb0+12*slip+10.15n} 0
+ {fb0+13*slip-150p} 0 {fb0+13*slip+150p} {vdd} {fb0+13*slip+9.85n} {vdd} {fb0+13*slip+10.15n} 0
+ {fb0+14*slip-150p} 0 {fb0+14*slip+150p} {vdd} {fb0+14*slip+9.85n} {vdd} {fb0+14*slip+10.15n} 0
+ {fb0+15*slip-150p} 0 {fb0+15*slip+150p} {vdd} {fb0+15*slip+9.85n} {vdd} {fb0+15*slip+10.15n} 0
+ {fb0+16*slip-150p} 0 {fb0+16*slip+150p} {vdd} {fb0+16*slip+9.85n} {vdd} {fb0+16*slip+10.15n} 0
+ {fb0+17*slip-150p} 0 {fb0+17*slip+150p} {vdd} {fb0+17*slip+9.85n} {vdd} {fb0+17*slip+10.15n} 0
+ {fb0+18*slip-150p} 0 {fb0+18*slip+150p} {vdd} {fb0+18*slip+9.85n} {vdd} {fb0+18*slip+10.15n} 0
+ {fb0+19*slip-150p} 0 {fb0+19*slip+150p} {vdd} {fb0+19*slip+9.85n} {vdd} {fb0+19*slip+10.15n} 0
+ {fb0+20*slip-150p} 0 {fb0+20*slip+150p} {vdd} {fb0+20*slip+9.85n} {vdd} {fb0+20*slip+10.15n} 0
+ {fb0+21*slip-150p} 0 {fb0+21*slip+150p} {vdd} {fb0+21*slip+9.85n} {vdd} {fb0+21*slip+10.15n} 0
+ {fb0+22*slip-150p} 0 {fb0+22*slip+150p} {vdd} {fb0+22*slip+9.85n} {vdd} {fb0+22*slip+10.15n} 0
+ {fb0+23*slip-150p} 0 {fb0+23*slip+150p} {vdd} {fb0+23*slip+9.85n} {vdd} {fb0+23*slip+10.15n} 0
+ {fb0+24*slip-150p} 0 {fb0+24*slip+150p} {vdd} {fb0+24*slip+9.85n} {vdd} {fb0+24*slip+10.15n} 0
+ {fb0+25*slip-150p} 0 {fb0+25*slip+150p} {vdd} {fb0+25*slip+9.85n} {vdd} {fb0+25*slip+10.15n} 0
+ {fb0+26*slip-150p} 0 {fb0+26*slip+150p} {vdd} {fb0+26*slip+9.85n} {vdd} {fb0+26*slip+10.15n} 0
+ {fb0+27*slip-150p} 0 {fb0+27*slip+150p} {vdd} {fb0+27*slip+9.85n} {vdd} {fb0+27*slip+10.15n} 0)
Rfb fb_src fb_in 50
Cfb fb_in 0 0.5p
xfbbuf fb_in fb vdd 0 refbuf
Cw_ref ref 0 10f
Cw_fb fb 0 10f

* phase detector into the pump, the filter and the window comparator
xpfd ref fb up upb dn dnb vdd 0 pfd
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
xcp up upb dn dnb vdd 0 vmid ib_cp vctrl vdd 0 cp
* sense the pump current in 1 ohm of wire
Rsense vctrl vfilt 1
xlpf vfilt 0 lpf
Cw_vctrl vctrl 0 20f
xwin vfilt ib_cmp vmid win_hi win_lo vdd 0 wincomp
.ic v(vfilt)={vdd/2} v(xlpf.zero)={vdd/2}

* static copies for the DC currents, output held at vhold
* Each copy has its own bias block, so both see the real ib_cp.
xbias_up ib_up vi_up ring_up cmp_up mon_up vdd 0 bias
xbias_dn ib_dn vi_dn ring_dn cmp_dn mon_dn vdd 0 bias
XLoadUp1 vi_up vi_up vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadUp2 ring_up ring_up vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadUp3 cmp_up cmp_up vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06
XLoadUp4 mon_up mon_up vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XLoadDn1 vi_dn vi_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadDn2 ring_dn ring_dn vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05
XLoadDn3 cmp_dn cmp_dn vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06
XLoadDn4 mon_dn mon_dn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xcp_up vdd 0 0 vdd vdd 0 vmid ib_up hold_up vdd 0 cp
xcp_dn 0 vdd vdd 0 vdd 0 vmid ib_dn hold_dn vdd 0 cp
Vup hold_up vhold 0
Vdn hold_dn vhold 0
Vhold vhold 0 0.6

.option method=trap
.control
set wr_singlescale
set wr_vecnames
let top = supply - 0.25
dc Vhold 0.25 $&top 0.01
wrdata currents.txt i(vup) i(vdn)
save v(ref) v(fb) v(upb) v(dn) v(vfilt) @rsense[i]
* Keep the 9.7 ps step limit off the 5 ps grid of the edges. With 10 ps the
* step fell to 1e-23 s at fb edges and the run stopped.
tran 2p 570n 0 9.7p
wrdata waves.txt v(ref) v(fb) v(upb) v(dn) v(vfilt) @rsense[i]
rusage all
quit
.endc
.end
