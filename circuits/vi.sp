* V-I converter with current pumping

* Design of a CMOS PLL with a Current Pumping Algorithm for Clock Synchronization,
* section II (equations 12 to 15, figures 5 and 6). Each segment here is a
* degenerated pair that compares vctrl with its own vdd-ratio tap, and the
* matched tap-side device takes the share of the tail that the output does not
* get. The input threshold therefore cancels, and each step sits at a fixed
* fraction of vdd over temperature. PMOS pairs cover the low end of the range,
* an NMOS pair the middle, and three NMOS pumping segments the top, where the
* ring flattens.
.subckt vi vctrl ibias iout vdd vss

* bias reference
* Mirror devices are built from 1 um fingers at 0.5 uA each, so every weight is
* trimmed by a finger count. The NMOS tails are cascoded because the lv NMOS
* output current rises about 15% from 0.45 V to 1 V of drain even at l = 4 um.
XMPB ibias ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=40 ad=7.6e-12 as=7.9e-12 pd=5.52e-05 ps=5.78e-05 $ 20 uA in 40 fingers
XMPN nref ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ 10 uA
XMNB nrefc nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ reference for the NMOS tails
XMCB nref vcasn nrefc vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ puts the reference drain where the tail drains sit

* tail cascode bias
XMPK vcasn ibias vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.5 uA, five fingers
XRK vcasn nk vss rppd w=0.5u l=100.9u b=0 $ sets the tail drain voltage
XMNK nk nk vss vss sg13_lv_nmos w=5u l=4u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ same density as the tails

* vdd-ratio taps on one rppd string, about 5 uA
XRT0 tap26 vss vss rppd w=0.5u l=121.2u b=0 $ 0.26 of vdd
XRT1 tap40 tap26 vss rppd w=0.5u l=65.12u b=0 $ 0.14 of vdd
XRT2 tap53 tap40 vss rppd w=0.5u l=60.45u b=0 $ 0.13 of vdd
XRT3 tap67 tap53 vss rppd w=0.5u l=65.12u b=0 $ 0.14 of vdd
XRT4 tap78 tap67 vss rppd w=0.5u l=51.11u b=0 $ 0.11 of vdd
XRT5 tap89 tap78 vss rppd w=0.5u l=51.11u b=0 $ 0.11 of vdd
XRT6 vdd tap89 vss rppd w=0.5u l=51.11u b=0 $ 0.11 of vdd

* plow, step at 0.26 vdd, 6 uA
XT0A plow_a ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14e-12 as=1.44e-12 pd=8.28e-06 ps=1.088e-05 $ half tail
XT0B plow_b ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ad=1.14e-12 as=1.44e-12 pd=8.28e-06 ps=1.088e-05 $ half tail
XI0A vss vctrl plow_a vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ weak inversion keeps |vgs| low
XI0B sum tap26 plow_b vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ tap side feeds the sum
XRD0 plow_a plow_b vss rppd w=0.5u l=77.57u b=0 $ step width

* phigh, step at 0.40 vdd, 8 uA
XT1A phigh_a ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.52e-12 as=1.82e-12 pd=1.104e-05 ps=1.364e-05 $ half tail
XT1B phigh_b ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.52e-12 as=1.82e-12 pd=1.104e-05 ps=1.364e-05 $ half tail
XI1A vss vctrl phigh_a vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ weak inversion keeps |vgs| low
XI1B sum tap40 phigh_b vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ tap side feeds the sum
XRD1 phigh_a phigh_b vss rppd w=0.5u l=65.9u b=0 $ step width

* nbranch, step at 0.53 vdd, 8 uA
XT2A nbranch_ca nref vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=1.52e-12 as=1.82e-12 pd=1.104e-05 ps=1.364e-05 $ half tail
XC2A nbranch_a vcasn nbranch_ca vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04e-12 as=3.64e-12 pd=1.904e-05 ps=2.364e-05 $ short and wide to save headroom
XT2B nbranch_cb nref vss vss sg13_lv_nmos w=8u l=4u ng=8 ad=1.52e-12 as=1.82e-12 pd=1.104e-05 ps=1.364e-05 $ half tail
XC2B nbranch_b vcasn nbranch_cb vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04e-12 as=3.64e-12 pd=1.904e-05 ps=2.364e-05 $ short and wide to save headroom
XI2A psum vctrl nbranch_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI2B vdd tap53 nbranch_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD2 nbranch_a nbranch_b vss rppd w=0.5u l=56.17u b=0 $ step width

* pump1, step at 0.67 vdd, 9 uA
XT3A pump1_ca nref vss vss sg13_lv_nmos w=9u l=4u ng=9 ad=1.9e-12 as=1.82e-12 pd=1.38e-05 ps=1.364e-05 $ half tail
XC3A pump1_a vcasn pump1_ca vss sg13_lv_nmos w=18u l=0.5u ng=9 ad=3.8e-12 as=3.64e-12 pd=2.38e-05 ps=2.364e-05 $ short and wide to save headroom
XT3B pump1_cb nref vss vss sg13_lv_nmos w=9u l=4u ng=9 ad=1.9e-12 as=1.82e-12 pd=1.38e-05 ps=1.364e-05 $ half tail
XC3B pump1_b vcasn pump1_cb vss sg13_lv_nmos w=18u l=0.5u ng=9 ad=3.8e-12 as=3.64e-12 pd=2.38e-05 ps=2.364e-05 $ short and wide to save headroom
XI3A psum vctrl pump1_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI3B vdd tap67 pump1_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD3 pump1_a pump1_b vss rppd w=0.5u l=48.38u b=0 $ step width

* pump2, step at 0.78 vdd, 10 uA
XT4A pump2_ca nref vss vss sg13_lv_nmos w=10u l=4u ng=10 ad=1.9e-12 as=2.2e-12 pd=1.38e-05 ps=1.64e-05 $ half tail
XC4A pump2_a vcasn pump2_ca vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8e-12 as=4.4e-12 pd=2.38e-05 ps=2.84e-05 $ short and wide to save headroom
XT4B pump2_cb nref vss vss sg13_lv_nmos w=10u l=4u ng=10 ad=1.9e-12 as=2.2e-12 pd=1.38e-05 ps=1.64e-05 $ half tail
XC4B pump2_b vcasn pump2_cb vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8e-12 as=4.4e-12 pd=2.38e-05 ps=2.84e-05 $ short and wide to save headroom
XI4A psum vctrl pump2_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI4B vdd tap78 pump2_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD4 pump2_a pump2_b vss rppd w=0.5u l=38.26u b=0 $ step width

* pump3, step at 0.89 vdd, 20 uA
XT5A pump3_ca nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ half tail
XC5A pump3_a vcasn pump3_ca vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ short and wide to save headroom
XT5B pump3_cb nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ half tail
XC5B pump3_b vcasn pump3_cb vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ short and wide to save headroom
XI5A psum vctrl pump3_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI5B vdd tap89 pump3_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD5 pump3_a pump3_b vss rppd w=0.5u l=19.19u b=0 $ step width

* fixed part of the output
XMOF sum ibias vdd vdd sg13_lv_pmos w=25u l=2u ng=25 ad=4.94e-12 as=4.86e-12 pd=3.588e-05 ps=3.572e-05 $ 12.5 uA

* fold the NMOS segments into the sum
XMPS psum psum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ low |vgs| keeps the pump inputs saturated, short for speed
XMPO sum psum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ 1:1 copy into the sum

* output cascode bias, 2.5 uA
XMPC vcas ibias vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.5 uA, five fingers
XMNC vcas vcas vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ long diode sits one vdsat above the mirror gate

* wide-swing cascode output mirror
* The cascode holds iout over the ring's iin range of 0.45 V to vdd - 0.3 V.
XMNS sumc sum vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ long for low flicker noise
XMCS sum vcas sumc vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ gives XMNS the drain voltage of XMNO
XMNO outc sum vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ 1:1 copy of XMNS
XMCO iout vcas outc vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ output cascode, short for low vgs
Cw_iout iout vss 10f $ wire estimate to the ring
.ends vi
