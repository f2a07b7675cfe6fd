* Tri-state phase-frequency detector

.subckt pfd ref fb up upb dn dnb vdd vss

* arm flag of up, set while ref is low and reset is off
XArmUp1 na_up ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ series pull-up must beat the weak keeper
XArmUp2 arm_up rst na_up vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ series pull-up must beat the weak keeper
XClearUp arm_up rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ reset discharges the flag in a few ps
XArmInvUpN armb_up arm_up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ keeper drive only
XArmInvUpP armb_up arm_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ keeper drive only
XArmKeepPUp arm_up armb_up vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper against leakage at 125 C
XArmKeepNUp arm_up armb_up vss vss sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper against leakage at 125 C

* output latch of up, set on the rising edge of ref
XOpenUp nb_up arm_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ clears the latch as soon as the flag drops
XEvalUp1 nb_up ref x_up vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ clock edge to output in about 25 ps
XEvalUp2 x_up arm_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ clock edge to output in about 25 ps
XKeepPUp nb_up q_up vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper, loses to the evaluate stack
XKeepNUp nb_up q_up vss vss sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper, loses to the clear device
XLatchUpN q_up nb_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ drives keeper, reset gate and outputs
XLatchUpP q_up nb_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ drives keeper, reset gate and outputs

* up and upb, one inverter against one transmission gate
* The drivers are skewed on purpose so that one switch of each pump pair is on
* through every transition (crossing low for the PMOS pair, high for the NMOS
* pair). Aligned edges leave both switches off for a moment and cost about 60 ps
* of static phase error.
XSplitUpN qa_up q_up vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1000e-13 as=5.1000e-13 pd=3.6800e-06 ps=3.6800e-06 $ strong pull-down, weak pull-up
XSplitUpP qa_up q_up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ strong pull-down, weak pull-up
XTrueUpN up qa_up vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ strong pull-down, weak pull-up
XTrueUpP up qa_up vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.7200e-13 as=2.7200e-13 pd=2.2800e-06 ps=2.2800e-06 $ strong pull-down, weak pull-up
XPassNUp upb vdd qa_up vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.7200e-13 as=2.7200e-13 pd=2.2800e-06 ps=2.2800e-06 $ delay near one inverter
XPassPUp upb vss qa_up vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ delay near one inverter

* arm flag of dn, set while fb is low and reset is off
XArmDn1 na_dn fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ series pull-up must beat the weak keeper
XArmDn2 arm_dn rst na_dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ series pull-up must beat the weak keeper
XClearDn arm_dn rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ reset discharges the flag in a few ps
XArmInvDnN armb_dn arm_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ keeper drive only
XArmInvDnP armb_dn arm_dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ keeper drive only
XArmKeepPDn arm_dn armb_dn vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper against leakage at 125 C
XArmKeepNDn arm_dn armb_dn vss vss sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper against leakage at 125 C

* output latch of dn, set on the rising edge of fb
XOpenDn nb_dn arm_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ clears the latch as soon as the flag drops
XEvalDn1 nb_dn fb x_dn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ clock edge to output in about 25 ps
XEvalDn2 x_dn arm_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ clock edge to output in about 25 ps
XKeepPDn nb_dn q_dn vdd vdd sg13_lv_pmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper, loses to the evaluate stack
XKeepNDn nb_dn q_dn vss vss sg13_lv_nmos w=0.22u l=0.5u ng=1 ad=7.4800e-14 as=7.4800e-14 pd=1.1200e-06 ps=1.1200e-06 $ weak keeper, loses to the clear device
XLatchDnN q_dn nb_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ drives keeper, reset gate and outputs
XLatchDnP q_dn nb_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ drives keeper, reset gate and outputs

* dn and dnb, one inverter against one transmission gate
* Skewed as for up, with the crossing high for the NMOS pair.
XSplitDnN qa_dn q_dn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 $ weak pull-down, strong pull-up
XSplitDnP qa_dn q_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ weak pull-down, strong pull-up
XTrueDnN dn qa_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ weak pull-down, strong pull-up
XTrueDnP dn qa_dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.0200e-12 as=1.0200e-12 pd=6.6800e-06 ps=6.6800e-06 $ weak pull-down, strong pull-up
XPassNDn dnb vdd qa_dn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.7200e-13 as=2.7200e-13 pd=2.2800e-06 ps=2.2800e-06 $ delay near one inverter
XPassPDn dnb vss qa_dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ delay near one inverter

* reset when both outputs are high
XResetNandA rn q_up rs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ NAND of the two latches
XResetNandB rs q_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ NAND of the two latches
XResetNandC rn q_up vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ NAND of the two latches
XResetNandD rn q_dn vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ NAND of the two latches
XResetDriveN rst rn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ drives both clear devices
XResetDriveP rst rn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8000e-13 as=6.8000e-13 pd=4.6800e-06 ps=4.6800e-06 $ drives both clear devices

.ends pfd
