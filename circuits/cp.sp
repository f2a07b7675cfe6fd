* Current-steering charge pump

.subckt cp up upb dn dnb en preset vmid ibias vctrl vdd vss

* PMOS bias, fingers of 4 um so every copy matches
* The pump switches deliver about 1.3 times their DC current per unit of
* phase error near lock, so the diode takes ib_cp in ten fingers and every
* copy runs at 0.8 of it, which puts the pulsed gain at the loop's 18 uA.
XBiasDiode ibias ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ad=7.6000e-12 as=8.8000e-12 pd=4.3800e-05 ps=5.2400e-05 $ 18 uA in ten fingers, so every eight-finger copy gives 14.4 uA
XBiasReplica ru ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ half copy of the up source
XBiasDown nbias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ 3.6 uA standing current of the down diode
XBiasTail ntail ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ 3.6 uA for the NMOS tails
XTailDiode ntail ntail vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ mirror for the NMOS tails

* up source and steering
XSourceUp sp ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ 14.4 uA, 0.8 of BiasDiode
XSteerUp mu upb sp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ wide enough to keep sp low at vctrl = 0.25 V
XEnableUp vctrl enb mu vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ same as SteerUp
XSteerUpDummy mud up sp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ matches SteerUp
XBalanceUp dummy vss mud vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ always on, so sp sits at one voltage in both states
XParkUp dummy en sp vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ takes the up current while the pump is disabled

* down source and steering
XSourceDown sn nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ 14.4 uA, gate set by the replica loop
XSteerDown md dn sn vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=2.2800e-13 as=4.0800e-13 pd=1.9600e-06 ps=3.7600e-06 $ wide enough to keep sn high at vctrl = vdd - 0.25 V
XEnableDown vctrl en md vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=2.2800e-13 as=4.0800e-13 pd=1.9600e-06 ps=3.7600e-06 $ same as SteerDown
XSteerDownDummy mdd dnb sn vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=2.2800e-13 as=4.0800e-13 pd=1.9600e-06 ps=3.7600e-06 $ matches SteerDown
XBalanceDown dummy vdd mdd vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=2.2800e-13 as=4.0800e-13 pd=1.9600e-06 ps=3.7600e-06 $ always on, matches EnableDown
XParkDown dummy enb sn vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=2.2800e-13 as=4.0800e-13 pd=1.9600e-06 ps=3.7600e-06 $ takes the down current while the pump is disabled

* The NMOS output resistance is poor at every length in this kit, so the down
* current is not mirrored. A half-size replica of both paths is held at
* vctrl and the amplifier below sets nbias so that the replica currents agree.
XReplicaUp1 ru1 vss ru vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ one finger of SteerUp
XReplicaUp2 rx vss ru1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ one finger of EnableUp
XReplicaDown2 rx vdd rd1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ one finger of EnableDown
XReplicaDown1 rd1 vdd rd vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ one finger of SteerDown
XReplicaDown rd nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ half of SourceDown
XDownDiode nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ low impedance at nbias keeps the loop one-pole
XCReplica rx vss cap_cmim w=40e-6 l=40e-6 $ dominant pole of the replica loop

* replica amplifier, NMOS and PMOS pairs for the full vctrl range
XLoopTailN ltn ntail vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ 7.2 uA
XLoopInN1 lan rx ltn vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ matched pair
XLoopInN2 lbn vctrl ltn vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ matched pair
XLoopLoadN1 lan lan vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ mirror load
XLoopLoadN2 lbn lbn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ mirror load
* The NMOS pair is folded because its own drain cannot reach nbias at high vctrl.
XLoopOutN1 nbias lan vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ copies the rx branch
XLoopOutN2 lcn lbn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ copies the vctrl branch
XLoopFoldN1 lcn lcn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror
XLoopFoldN2 nbias lcn vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror
XLoopTailP ltp ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ 7.2 uA
XLoopInP1 lap rx ltp vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ matched pair
XLoopInP2 nbias vctrl ltp vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ matched pair
XLoopLoadP1 lap lap vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror load
XLoopLoadP2 nbias lap vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror load

* dummy follower, NMOS and PMOS pairs sharing one output
XTailN tn ntail vss vss sg13_lv_nmos w=16u l=2u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ 7.2 uA
XInN1 an vctrl tn vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ matched pair
XInN2 dummy dummy tn vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ matched pair
XLoadN1 an an vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ mirror load
XLoadN2 dummy an vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ mirror load
XTailP tp ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ 7.2 uA
XInP1 ap vctrl tp vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ matched pair
XInP2 dummy dummy tp vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ matched pair
XLoadP1 ap ap vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror load
XLoadP2 dummy ap vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror load
XCDummy dummy vss cap_cmim w=18e-6 l=18e-6 $ 0.5 pF holds the dummy through a one-sided pulse

* enable and preset
XEnableInvN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ static control
XEnableInvP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ static control
XPresetInvN presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ static control
XPresetInvP presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ static control
XPresetN vctrl preset vmid vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ about 1 kohm, small next to the filter resistor
XPresetP vctrl presetb vmid vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ about 1 kohm, small next to the filter resistor

.ends cp
