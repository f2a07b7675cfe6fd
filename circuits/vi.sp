* V-I converter with current pumping

* Design of a CMOS PLL with a Current Pumping Algorithm for Clock Synchronization,
* section II (equations 12 to 15, figures 5 and 6). Each segment here is a
* degenerated pair that compares vctrl with its own vdd-ratio tap, and the
* matched tap-side device takes the share of the tail that the output does not
* get. The input threshold therefore cancels, and each step sits at a fixed
* fraction of vdd over temperature. The ring's frequency goes as a power of its
* current (about 0.68 cold and 0.56 hot), so constant K/f needs a current that
* grows exponentially with vctrl. Six segments 0.12 vdd apart build that curve
* over the control range: two PMOS pairs at the low end, an NMOS pair, and three
* NMOS pumping segments. The last one is the largest and sits at 0.77 vdd,
* inside the range, because the upper bands flatten there.
* The fixed part of the ring current comes from ib_ring, not from here.
.subckt vi vctrl ibias iout vdd vss

* bias reference
* Mirror devices are built from identical 1 um fingers, 0.56 uA each with the
* 36-finger diode, so every weight is a finger count. The NMOS tails are
* cascoded because the lv NMOS output current rises about 15% from 0.45 V to
* 1 V of drain even at l = 4 um.
XMPB ibias ibias vdd vdd sg13_lv_pmos w=36u l=2u ng=36 ad=6.84e-12 as=7.14e-12 pd=4.968e-05 ps=5.228e-05 $ 20 uA in 36 fingers sets the tuning slope

* bias noise filter
* The mirror gates sit behind an RC, so bias noise above 80 kHz does not
* modulate the segment currents. vctrl does not pass through it.
XRF ibias ibias_f vss rppd w=0.5u l=1000u b=0 $ 520 kohm, corner near 80 kHz with XCF
XCF ibias_f vdd cap_cmim w=50u l=50u $ 3.75 pF, to vdd like the PMOS sources

* NMOS tail reference
XMPN nref ibias_f vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ 11.1 uA
XMNB nrefc nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8e-12 as=4.1e-12 pd=2.76e-05 ps=3.02e-05 $ reference for the NMOS tails
XMCB nref vcasn nrefc vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ puts the reference drain where the tail drains sit

* tail cascode bias
XMPK vcasn ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.8 uA, five fingers
XRK vcasn nk vss rppd w=0.5u l=100.9u b=0 $ sets the tail drain voltage
XMNK nk nk vss vss sg13_lv_nmos w=5u l=4u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ same density as the tails

* vdd-ratio taps on one rppd string, about 5 uA
XRT0 tap16 vss vss rppd w=0.5u l=74.44u b=0 $ 0.16 of vdd
XRT1 tap28 tap16 vss rppd w=0.5u l=55.83u b=0 $ 0.12 of vdd
XRT2 tap40 tap28 vss rppd w=0.5u l=55.83u b=0 $ 0.12 of vdd
XRT3 tap52 tap40 vss rppd w=0.5u l=55.83u b=0 $ 0.12 of vdd
XRT4 tap64 tap52 vss rppd w=0.5u l=55.83u b=0 $ 0.12 of vdd
XRT5 tap77 tap64 vss rppd w=0.5u l=60.48u b=0 $ 0.13 of vdd
XRT6 vdd tap77 vss rppd w=0.5u l=107.00u b=0 $ 0.23 of vdd

* plow, step at 0.16 vdd, 5.6 uA
XT0A plow_a ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XT0B plow_b ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XI0A vss vctrl plow_a vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ weak inversion keeps |vgs| low
XI0B sum tap16 plow_b vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ tap side feeds the sum
XRD0 plow_a plow_b vss rppd w=0.5u l=56.00u b=0 $ step width

* phigh, step at 0.28 vdd, 5.6 uA
XT1A phigh_a ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XT1B phigh_b ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XI1A vss vctrl phigh_a vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ weak inversion keeps |vgs| low
XI1B sum tap28 phigh_b vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ tap side feeds the sum
XRD1 phigh_a phigh_b vss rppd w=0.5u l=62.00u b=0 $ step width

* nbranch, step at 0.40 vdd, 5.6 uA
XT2A nbranch_ca nref vss vss sg13_lv_nmos w=5u l=4u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XC2A nbranch_a vcasn nbranch_ca vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04e-12 as=3.64e-12 pd=1.904e-05 ps=2.364e-05 $ short and wide to save headroom
XT2B nbranch_cb nref vss vss sg13_lv_nmos w=5u l=4u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ half tail
XC2B nbranch_b vcasn nbranch_cb vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04e-12 as=3.64e-12 pd=1.904e-05 ps=2.364e-05 $ short and wide to save headroom
XI2A psum vctrl nbranch_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI2B vdd tap40 nbranch_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD2 nbranch_a nbranch_b vss rppd w=0.5u l=62.00u b=0 $ step width

* pump1, step at 0.52 vdd, 6.7 uA
XT3A pump1_ca nref vss vss sg13_lv_nmos w=6u l=4u ng=6 ad=1.14e-12 as=1.44e-12 pd=8.28e-06 ps=1.088e-05 $ half tail
XC3A pump1_a vcasn pump1_ca vss sg13_lv_nmos w=18u l=0.5u ng=9 ad=3.8e-12 as=3.64e-12 pd=2.38e-05 ps=2.364e-05 $ short and wide to save headroom
XT3B pump1_cb nref vss vss sg13_lv_nmos w=6u l=4u ng=6 ad=1.14e-12 as=1.44e-12 pd=8.28e-06 ps=1.088e-05 $ half tail
XC3B pump1_b vcasn pump1_cb vss sg13_lv_nmos w=18u l=0.5u ng=9 ad=3.8e-12 as=3.64e-12 pd=2.38e-05 ps=2.364e-05 $ short and wide to save headroom
XI3A psum vctrl pump1_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI3B vdd tap52 pump1_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD3 pump1_a pump1_b vss rppd w=0.5u l=50.00u b=0 $ step width

* pump2, step at 0.64 vdd, 3.3 uA
XT4A pump2_ca nref vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=7.6e-13 as=6.8e-13 pd=5.52e-06 ps=5.36e-06 $ half tail
XC4A pump2_a vcasn pump2_ca vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8e-12 as=4.4e-12 pd=2.38e-05 ps=2.84e-05 $ short and wide to save headroom
XT4B pump2_cb nref vss vss sg13_lv_nmos w=3u l=4u ng=3 ad=7.6e-13 as=6.8e-13 pd=5.52e-06 ps=5.36e-06 $ half tail
XC4B pump2_b vcasn pump2_cb vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8e-12 as=4.4e-12 pd=2.38e-05 ps=2.84e-05 $ short and wide to save headroom
XI4A psum vctrl pump2_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI4B vdd tap64 pump2_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD4 pump2_a pump2_b vss rppd w=0.5u l=80.00u b=0 $ step width

* pump3, step at 0.77 vdd, 15.6 uA
XT5A pump3_ca nref vss vss sg13_lv_nmos w=14u l=4u ng=14 ad=2.66e-12 as=2.96e-12 pd=1.932e-05 ps=2.192e-05 $ half tail
XC5A pump3_a vcasn pump3_ca vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ short and wide to save headroom
XT5B pump3_cb nref vss vss sg13_lv_nmos w=14u l=4u ng=14 ad=2.66e-12 as=2.96e-12 pd=1.932e-05 ps=2.192e-05 $ half tail
XC5B pump3_b vcasn pump3_cb vss sg13_lv_nmos w=40u l=0.5u ng=20 ad=7.6e-12 as=8.2e-12 pd=4.76e-05 ps=5.22e-05 $ short and wide to save headroom
XI5A psum vctrl pump3_a vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ input side into the PMOS sum
XI5B vdd tap77 pump3_b vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ matched to the input device
XRD5 pump3_a pump3_b vss rppd w=0.5u l=30.00u b=0 $ step width

* fold the NMOS segments into the sum
XMPS psum psum vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08e-12 as=7.28e-12 pd=3.504e-05 ps=4.364e-05 $ wide for low |vgs|, which keeps the pump inputs saturated at the top of the range
XMPO sum psum vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08e-12 as=7.28e-12 pd=3.504e-05 ps=4.364e-05 $ 1:1 copy into the sum

* output cascode bias, 2.8 uA
XMPC vcas ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.8 uA, five fingers
XMNC vcas vcas vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ long diode sits one vdsat above the mirror gate

* wide-swing cascode output mirror
* The cascode holds iout over the ring's iin range of 0.45 V to vdd - 0.3 V.
XMNS sumc sum vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ long for low flicker noise
XMCS sum vcas sumc vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ gives XMNS the drain voltage of XMNO
XMNO outc sum vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05 $ 1:1 copy of XMNS
XMCO iout vcas outc vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04e-12 as=4.24e-12 pd=1.752e-05 ps=2.612e-05 $ output cascode, short for low vgs
Cw_iout iout vss 10f $ wire estimate to the ring
.ends vi
