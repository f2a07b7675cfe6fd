* Window comparator on the control voltage

.subckt wincomp vctrl ibias vmid hi lo vdd vss

* bias
XBiasDiode ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6000e-13 as=1.3600e-12 pd=4.7600e-06 ps=9.3600e-06 $ 10 uA
XTailLo tl ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ quarter of the bias current
XBiasToN nbias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ quarter of the bias current
XBiasDiodeN nbias nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ feeds the tail of the hi comparator
XTailHi th nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ same as BiasDiodeN

* ladder of 50 equal units, taps at 19, 25 and 31 units from vss
* The ladder draws about 75 uA because vmid must preset the filter through
* about 4 kohm of source resistance.
XR1 l1 vss vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR2 l2 l1 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR3 l3 l2 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR4 l4 l3 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR5 l5 l4 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR6 l6 l5 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR7 l7 l6 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR8 l8 l7 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR9 l9 l8 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR10 l10 l9 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR11 l11 l10 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR12 l12 l11 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR13 l13 l12 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR14 l14 l13 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR15 l15 l14 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR16 l16 l15 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR17 l17 l16 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR18 l18 l17 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR19 taplo l18 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR20 l20 taplo vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR21 l21 l20 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR22 l22 l21 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR23 l23 l22 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR24 l24 l23 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR25 vmid l24 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR26 l26 vmid vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR27 l27 l26 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR28 l28 l27 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR29 l29 l28 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR30 l30 l29 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR31 taphi l30 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR32 l32 taphi vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR33 l33 l32 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR34 l34 l33 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR35 l35 l34 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR36 l36 l35 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR37 l37 l36 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR38 l38 l37 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR39 l39 l38 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR40 l40 l39 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR41 l41 l40 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR42 l42 l41 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR43 l43 l42 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR44 l44 l43 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR45 l45 l44 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR46 l46 l45 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR47 l47 l46 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR48 l48 l47 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR49 l49 l48 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit
XR50 vdd l49 vss rppd w=2e-6 l=2.2e-6 b=0 $ 320 ohm unit

* hi comparator, NMOS input for the upper tap, cross-coupled load for hysteresis
XHiIn1 xh1 vctrl th vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ small gate on vctrl
XHiIn2 xh2 taphi th vss sg13_lv_nmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ matches HiIn1
XHiLoad1 xh1 xh1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ diode load
XHiLoad2 xh2 xh2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ diode load
XHiCross1 xh1 xh2 vdd vdd sg13_lv_pmos w=1.14u l=1u ng=1 ad=3.876e-13 as=3.876e-13 pd=2.96e-06 ps=2.96e-06 $ 1.14 times the diode, 11 to 13 mV of hysteresis
XHiCross2 xh2 xh1 vdd vdd sg13_lv_pmos w=1.14u l=1u ng=1 ad=3.876e-13 as=3.876e-13 pd=2.96e-06 ps=2.96e-06 $ 1.14 times the diode, 11 to 13 mV of hysteresis
XHiOut1 yh xh1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ copies the left branch
XHiOut2 oh xh2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ copies the right branch
XHiMirror1 yh yh vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ mirror
XHiMirror2 oh yh vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ mirror
XHiInvN hi oh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ CMOS level out
XHiInvP hi oh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ CMOS level out

* lo comparator, PMOS input for the lower tap
XLoIn1 xl1 vctrl tl vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ small gate on vctrl
XLoIn2 xl2 taplo tl vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ matches LoIn1
XLoLoad1 xl1 xl1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ diode load
XLoLoad2 xl2 xl2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ diode load
XLoCross1 xl1 xl2 vss vss sg13_lv_nmos w=0.57u l=1u ng=1 ad=1.938e-13 as=1.938e-13 pd=1.82e-06 ps=1.82e-06 $ 1.14 times the diode, 11 to 15 mV of hysteresis
XLoCross2 xl2 xl1 vss vss sg13_lv_nmos w=0.57u l=1u ng=1 ad=1.938e-13 as=1.938e-13 pd=1.82e-06 ps=1.82e-06 $ 1.14 times the diode, 11 to 15 mV of hysteresis
XLoOut1 yl xl1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ copies the left branch
XLoOut2 ol xl2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ copies the right branch
XLoMirror1 yl yl vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror
XLoMirror2 ol yl vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=3.4000e-13 as=3.4000e-13 pd=2.6800e-06 ps=2.6800e-06 $ mirror
XLoInv1N olb ol vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ squares the slow output
XLoInv1P olb ol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ squares the slow output
XLoInv2N lo olb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.0200e-13 as=1.0200e-13 pd=1.2800e-06 ps=1.2800e-06 $ CMOS level out
XLoInv2P lo olb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.0400e-13 as=2.0400e-13 pd=1.8800e-06 ps=1.8800e-06 $ CMOS level out

.ends wincomp
