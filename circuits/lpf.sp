* Second-order loop filter

.subckt lpf vctrl vss

* zero resistor, 19 kohm
XR1 vctrl zero vss rppd w=1e-6 l=73.68e-6 b=0 $ 19 kohm with the contact resistance

* C1, 50 pF in eight squares
XC1a zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1b zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1c zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1d zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1e zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1f zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1g zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each
XC1h zero vss cap_cmim w=64.5e-6 l=64.5e-6 $ 6.25 pF each

* C2, 2.0 pF
XC2 vctrl vss cap_cmim w=36.46e-6 l=36.46e-6 $ 2.0 pF with the edge term

.ends lpf
