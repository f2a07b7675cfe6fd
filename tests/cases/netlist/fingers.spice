* fingers, extracted by Magic
.subckt fingers da dref dx g g2 vdd vss
X0 da g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 vss g da vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 vss g dx vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 da g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 dref g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 dx g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 dx g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.26u pre_layout=0
X7 dx g2 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 dx g vss dx sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 dx g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X10 dx g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1.5u l=0.13u pre_layout=0
X11 da g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 m=2
X12 vss g dx vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X13 dx dx vdd vdd sg13_lv_pmos ad=0.25p pd=1.6u as=0.25p ps=1.6u w=1.3u l=0.13u pre_layout=0
X14 vdd dx dx vdd sg13_lv_pmos ad=0.25p pd=1.6u as=0.25p ps=1.6u w=1.3u l=0.13u pre_layout=0
X15 dx vdd cap_cmim l=5u w=5u
X16 dx dx vdd vdd sg13_lv_pmos ad=0.25p pd=1.6u as=0.25p ps=1.6u w=1.3u l=0.13u pre_layout=0
X17 dx g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
R0 dx vss 100k
.ends
