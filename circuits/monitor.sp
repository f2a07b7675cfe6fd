* Quadrature monitor
.subckt monitor i ib q qb clk swap code5 code4 code3 code2 code1 code0 cmp ibias vdd vss

* terminate the bias
* Nothing here uses ib_mon. The diode only gives the bias mirror its load.
XMPBIAS ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ Vsg near 0.55 V at 10 uA

* form XOR and XNOR
* The two gates are mirror images with the switching device next to the output.
* Their rise and fall delay error is common to both averages and cancels in the difference.
XMNX1 x q sx1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNX2 sx1 i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNX3 x qb sx2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNX4 sx2 ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMPX1 x ib sx3 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPX2 sx3 q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPX3 x i sx4 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPX4 sx4 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMNY1 xb i sy1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNY2 sy1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNY3 xb ib sy2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMNY4 sy2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two-high stack, drives the filter resistor
XMPY1 xb qb sy3 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPY2 sy3 ib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPY3 xb q sy4 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility
XMPY4 sy4 i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ twice the NMOS width for mobility

* average each gate output
XRX1 x fx vss rppd w=0.5e-6 l=98.19e-6 b=0 $ 50 k, light load on the gate
XCX1 fx vss cap_cmim w=11.5e-6 l=11.5e-6 $ first pole 10 ns
XRX2 fx avgx vss rppd w=0.5e-6 l=98.19e-6 b=0 $ 50 k
XCX2 avgx vss cap_cmim w=16.3e-6 l=16.3e-6 $ larger, absorbs comparator kickback
XRY1 xb fy vss rppd w=0.5e-6 l=98.19e-6 b=0 $ 50 k, light load on the gate
XCY1 fy vss cap_cmim w=11.5e-6 l=11.5e-6 $ first pole 10 ns
XRY2 fy avgy vss rppd w=0.5e-6 l=98.19e-6 b=0 $ 50 k
XCY2 avgy vss cap_cmim w=16.3e-6 l=16.3e-6 $ larger, absorbs comparator kickback

* invert the code bits
XMNCODE0 cb0 code0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE0 cb0 code0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates
XMNCODE1 cb1 code1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE1 cb1 code1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates
XMNCODE2 cb2 code2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE2 cb2 code2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates
XMNCODE3 cb3 code3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE3 cb3 code3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates
XMNCODE4 cb4 code4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE4 cb4 code4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates
XMNCODE5 cb5 code5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ drives four switch gates
XMPCODE5 cb5 code5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ drives four switch gates

* build the rising ladder
* Each bit segment is switched in at one end of a string and out at the other, and every
* segment keeps exactly one switch in series, so the string total stays fixed.
XMNUA0 ubm0 code0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB0 ubm0 ub0 vss rppd w=4e-6 l=3.588e-6 b=0 $ 1 unit
XMNUS0 ub0 cb0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNUA1 ubm1 code1 ub0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB1 ubm1 ub1 vss rppd w=4e-6 l=7.445e-6 b=0 $ 2 units
XMNUS1 ub1 cb1 ub0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNUA2 ubm2 code2 ub1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB2 ubm2 ub2 vss rppd w=4e-6 l=15.16e-6 b=0 $ 4 units
XMNUS2 ub2 cb2 ub1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNUA3 ubm3 code3 ub2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB3 ubm3 ub3 vss rppd w=4e-6 l=30.59e-6 b=0 $ 8 units
XMNUS3 ub3 cb3 ub2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNUA4 ubm4 code4 ub3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB4 ubm4 ub4 vss rppd w=4e-6 l=61.45e-6 b=0 $ 16 units
XMNUS4 ub4 cb4 ub3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNUA5 ubm5 code5 ub4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRUB5 ubm5 ub5 vss rppd w=4e-6 l=123.2e-6 b=0 $ 32 units
XMNUS5 ub5 cb5 ub4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XRUL ub5 lad vss rppd w=0.5e-6 l=159.3e-6 b=0 $ base below the tap
XRUH lad ut5 vss rppd w=0.5e-6 l=159.7e-6 b=0 $ base above the tap
XRUT5 ut5 utm5 vss rppd w=4e-6 l=123.2e-6 b=0 $ 32 units
XMPUA5 utm5 code5 ut4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS5 ut5 cb5 ut4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRUT4 ut4 utm4 vss rppd w=4e-6 l=61.45e-6 b=0 $ 16 units
XMPUA4 utm4 code4 ut3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS4 ut4 cb4 ut3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRUT3 ut3 utm3 vss rppd w=4e-6 l=30.59e-6 b=0 $ 8 units
XMPUA3 utm3 code3 ut2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS3 ut3 cb3 ut2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRUT2 ut2 utm2 vss rppd w=4e-6 l=15.16e-6 b=0 $ 4 units
XMPUA2 utm2 code2 ut1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS2 ut2 cb2 ut1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRUT1 ut1 utm1 vss rppd w=4e-6 l=7.445e-6 b=0 $ 2 units
XMPUA1 utm1 code1 ut0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS1 ut1 cb1 ut0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRUT0 ut0 utm0 vss rppd w=4e-6 l=3.588e-6 b=0 $ 1 unit
XMPUA0 utm0 code0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPUS0 ut0 cb0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XCU lad vss cap_cmim w=8e-6 l=8e-6 $ holds the tap against kickback

* build the falling ladder
XMNDA0 dbm0 cb0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB0 dbm0 db0 vss rppd w=4e-6 l=3.588e-6 b=0 $ 1 unit
XMNDS0 db0 code0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNDA1 dbm1 cb1 db0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB1 dbm1 db1 vss rppd w=4e-6 l=7.445e-6 b=0 $ 2 units
XMNDS1 db1 code1 db0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNDA2 dbm2 cb2 db1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB2 dbm2 db2 vss rppd w=4e-6 l=15.16e-6 b=0 $ 4 units
XMNDS2 db2 code2 db1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNDA3 dbm3 cb3 db2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB3 dbm3 db3 vss rppd w=4e-6 l=30.59e-6 b=0 $ 8 units
XMNDS3 db3 code3 db2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNDA4 dbm4 cb4 db3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB4 dbm4 db4 vss rppd w=4e-6 l=61.45e-6 b=0 $ 16 units
XMNDS4 db4 code4 db3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XMNDA5 dbm5 cb5 db4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ 165 ohm, cancels between the ladders
XRDB5 dbm5 db5 vss rppd w=4e-6 l=123.2e-6 b=0 $ 32 units
XMNDS5 db5 code5 db4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ same as its partner
XRDL db5 ladc vss rppd w=0.5e-6 l=159.7e-6 b=0 $ base below the tap
XRDH ladc dt5 vss rppd w=0.5e-6 l=159.3e-6 b=0 $ base above the tap
XRDT5 dt5 dtm5 vss rppd w=4e-6 l=123.2e-6 b=0 $ 32 units
XMPDA5 dtm5 cb5 dt4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS5 dt5 code5 dt4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRDT4 dt4 dtm4 vss rppd w=4e-6 l=61.45e-6 b=0 $ 16 units
XMPDA4 dtm4 cb4 dt3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS4 dt4 code4 dt3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRDT3 dt3 dtm3 vss rppd w=4e-6 l=30.59e-6 b=0 $ 8 units
XMPDA3 dtm3 cb3 dt2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS3 dt3 code3 dt2 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRDT2 dt2 dtm2 vss rppd w=4e-6 l=15.16e-6 b=0 $ 4 units
XMPDA2 dtm2 cb2 dt1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS2 dt2 code2 dt1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRDT1 dt1 dtm1 vss rppd w=4e-6 l=7.445e-6 b=0 $ 2 units
XMPDA1 dtm1 cb1 dt0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS1 dt1 code1 dt0 vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XRDT0 dt0 dtm0 vss rppd w=4e-6 l=3.588e-6 b=0 $ 1 unit
XMPDA0 dtm0 cb0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 165 ohm like the NMOS switch
XMPDS0 dt0 code0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same as its partner
XCD ladc vss cap_cmim w=8e-6 l=8e-6 $ same as the tap

* exchange the comparator inputs
* The left side weighs avgx + ladc against avgy + lad on the right, which compares the
* mean of avgx and vdd - avgy with the angle of the tap pair.
XMNSWAP swapb swap vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit inv_1 size
XMPSWAP swapb swap vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ kit inv_1 size
XMNTL1A avgx swapb gl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTL1A avgx swap gl1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTL1B avgy swap gl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTL1B avgy swapb gl1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTL2A ladc swapb gl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTL2A ladc swap gl2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTL2B lad swap gl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTL2B lad swapb gl2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTR1A avgy swapb gr1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTR1A avgy swap gr1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTR1B avgx swap gr1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTR1B avgx swapb gr1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTR2A lad swapb gr2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTR2A lad swap gr2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMNTR2B ladc swap gr2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current
XMPTR2B ladc swapb gr2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ passes a DC level, no current

* buffer the clock
XMNCK1 clkb clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit inv_1 size
XMPCK1 clkb clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ kit inv_1 size
XMNCK2 ck clkb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64e-06 ps=3.64e-06 $ drives tail and four precharge gates
XMPCK2 ck clkb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16e-06 ps=5.16e-06 $ drives tail and four precharge gates

* compare
XMNTAIL tail ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06 $ short decision, no static current
XMNINL1 dl gl1 tail vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ longer for matching, small kickback
XMNINL2 dl gl2 tail vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ same as its pair
XMNINR1 dr gr1 tail vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ longer for matching, small kickback
XMNINR2 dr gr2 tail vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ same as its pair
XMNLL outl outr dl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ regeneration
XMNLR outr outl dr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ regeneration
XMPLL outl outr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ regeneration
XMPLR outr outl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ regeneration
XMPPL outl ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge
XMPPR outr ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge
XMPPDL dl ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge, clears memory
XMPPDR dr ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge, clears memory

* hold the decision
* Inverters isolate the latch outputs, because the set-reset gates load them
* unequally by state and would bias the next decision toward the last one.
XMNSL setl outl vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ equal load on both latch outputs
XMPSL setl outl vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ equal load on both latch outputs
XMNSR setr outr vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ equal load on both latch outputs
XMPSR setr outr vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ equal load on both latch outputs
XMNS1 hold setr vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit nor2_1 size
XMNS2 hold holdb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit nor2_1 size
XMPS1 ns setr vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ slow path, small
XMPS2 hold holdb ns vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ slow path, small
XMNR1 holdb setl vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit nor2_1 size
XMNR2 holdb hold vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit nor2_1 size
XMPR1 nr setl vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ slow path, small
XMPR2 holdb hold nr vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ slow path, small
XMNOUT cmp holdb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 $ kit inv_1 size, drives the logic input
XMPOUT cmp holdb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 $ kit inv_1 size, drives the logic input
.ends monitor
