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
* Every segment and mirror runs at four times the current of the first design
* with a quarter of its degeneration, because the V-I's noise referred to vctrl
* falls as its current rises. The input devices are only twice as wide, which
* keeps the load on vctrl and the loop filter's second capacitor small.
.subckt vi vctrl ibias iout vdd vss

* bias reference
* Mirror devices are built from identical 1 um fingers, 0.56 uA each with the
* 36-finger diode, so every weight is a finger count. The NMOS tails are
* cascoded because the lv NMOS output current rises about 15% from 0.45 V to
* 1 V of drain even at l = 4 um.
XMPB ibias ibias vdd vdd sg13_lv_pmos w=36u l=2u ng=36 ad=6.84e-12 as=7.14e-12 pd=4.968e-05 ps=5.228e-05 $ 20 uA in 36 fingers sets the tuning slope

* bias noise filter
* The mirror gates sit behind an RC, so bias noise above 40 kHz does not
* modulate the segment currents. vctrl does not pass through it.
XRF ibias ibias_f vss rppd w=0.5u l=500.00u b=0 $ 260 kohm, corner near 40 kHz with the four XCF
XCF1 ibias_f vdd cap_cmim w=50u l=50u $ 3.75 pF of four, to vdd like the PMOS sources
XCF2 ibias_f vdd cap_cmim w=50u l=50u $ 3.75 pF of four
XCF3 ibias_f vdd cap_cmim w=50u l=50u $ 3.75 pF of four
XCF4 ibias_f vdd cap_cmim w=50u l=50u $ 3.75 pF of four

* NMOS tail reference
XMPN nref ibias_f vdd vdd sg13_lv_pmos w=80u l=2u ng=80 ad=1.5200e-11 as=1.5500e-11 pd=1.1040e-04 ps=1.1300e-04 $ 44.4 uA
XMNB nrefc nref vss vss sg13_lv_nmos w=80u l=4u ng=80 ad=1.5200e-11 as=1.5500e-11 pd=1.1040e-04 ps=1.1300e-04 $ reference for the NMOS tails
XMCB nref vcasn nrefc vss sg13_lv_nmos w=160u l=0.5u ng=80 ad=3.0400e-11 as=3.1000e-11 pd=1.9040e-04 ps=1.9500e-04 $ puts the reference drain where the tail drains sit

* tail cascode bias
XMPK vcasn ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.8 uA, five fingers
XRK vcasn nk vss rppd w=0.5u l=100.9u b=0 $ sets the tail drain voltage
XMNK nk nk vss vss sg13_lv_nmos w=5u l=4u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ same density as the tails

* vdd-ratio taps on one rppd string, about 20 uA
* Every string resistor is four times its first-design width, so each
* tap keeps its ratio exactly and its thermal noise, which the pumping pairs
* pass to the ring, falls to a quarter in power.
XRT0 tap16 vss vss rppd w=2u l=74.44u b=0 $ 0.16 of vdd, four times the first width for a quarter of the tap noise power
XRT1 tap28 tap16 vss rppd w=2u l=55.83u b=0 $ 0.12 of vdd, four times the first width for a quarter of the tap noise power
XRT2 tap40 tap28 vss rppd w=2u l=55.83u b=0 $ 0.12 of vdd, four times the first width for a quarter of the tap noise power
XRT3 tap52 tap40 vss rppd w=2u l=55.83u b=0 $ 0.12 of vdd, four times the first width for a quarter of the tap noise power
XRT4 tap64 tap52 vss rppd w=2u l=55.83u b=0 $ 0.12 of vdd, four times the first width for a quarter of the tap noise power
XRT5 tap77 tap64 vss rppd w=2u l=60.48u b=0 $ 0.13 of vdd, four times the first width for a quarter of the tap noise power
XRT6 vdd tap77 vss rppd w=2u l=107.00u b=0 $ 0.23 of vdd, four times the first width for a quarter of the tap noise power

* plow, step at 0.16 vdd, 22.4 uA
XT0A plow_a ibias_f vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XT0B plow_b ibias_f vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XI0A vss vctrl plow_a vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ weak inversion keeps |vgs| low
XI0B sum tap16 plow_b vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ tap side feeds the sum
XRD0 plow_a plow_b vss rppd w=0.5u l=14.00u b=0 $ step width

* phigh, step at 0.28 vdd, 22.4 uA
XT1A phigh_a ibias_f vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XT1B phigh_b ibias_f vdd vdd sg13_lv_pmos w=20u l=2u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XI1A vss vctrl phigh_a vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ weak inversion keeps |vgs| low
XI1B sum tap28 phigh_b vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ tap side feeds the sum
XRD1 phigh_a phigh_b vss rppd w=0.5u l=15.50u b=0 $ step width

* nbranch, step at 0.40 vdd, 22.4 uA
XT2A nbranch_ca nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XC2A nbranch_a vcasn nbranch_ca vss sg13_lv_nmos w=64u l=0.5u ng=32 ad=1.2160e-11 as=1.2760e-11 pd=7.6160e-05 ps=8.0760e-05 $ short and wide to save headroom
XT2B nbranch_cb nref vss vss sg13_lv_nmos w=20u l=4u ng=20 ad=3.8000e-12 as=4.1000e-12 pd=2.7600e-05 ps=3.0200e-05 $ half tail
XC2B nbranch_b vcasn nbranch_cb vss sg13_lv_nmos w=64u l=0.5u ng=32 ad=1.2160e-11 as=1.2760e-11 pd=7.6160e-05 ps=8.0760e-05 $ short and wide to save headroom
XI2A psum vctrl nbranch_a vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ input side into the PMOS sum
XI2B vdd tap40 nbranch_b vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ matched to the input device
XRD2 nbranch_a nbranch_b vss rppd w=0.5u l=15.50u b=0 $ step width

* pump1, step at 0.52 vdd, 26.7 uA
XT3A pump1_ca nref vss vss sg13_lv_nmos w=24u l=4u ng=24 ad=4.5600e-12 as=4.8600e-12 pd=3.3120e-05 ps=3.5720e-05 $ half tail
XC3A pump1_a vcasn pump1_ca vss sg13_lv_nmos w=72u l=0.5u ng=36 ad=1.3680e-11 as=1.4280e-11 pd=8.5680e-05 ps=9.0280e-05 $ short and wide to save headroom
XT3B pump1_cb nref vss vss sg13_lv_nmos w=24u l=4u ng=24 ad=4.5600e-12 as=4.8600e-12 pd=3.3120e-05 ps=3.5720e-05 $ half tail
XC3B pump1_b vcasn pump1_cb vss sg13_lv_nmos w=72u l=0.5u ng=36 ad=1.3680e-11 as=1.4280e-11 pd=8.5680e-05 ps=9.0280e-05 $ short and wide to save headroom
XI3A psum vctrl pump1_a vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ input side into the PMOS sum
XI3B vdd tap52 pump1_b vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ matched to the input device
XRD3 pump1_a pump1_b vss rppd w=0.5u l=12.50u b=0 $ step width

* pump2, step at 0.64 vdd, 13.3 uA
XT4A pump2_ca nref vss vss sg13_lv_nmos w=12u l=4u ng=12 ad=2.2800e-12 as=2.5800e-12 pd=1.6560e-05 ps=1.9160e-05 $ half tail
XC4A pump2_a vcasn pump2_ca vss sg13_lv_nmos w=80u l=0.5u ng=40 ad=1.5200e-11 as=1.5800e-11 pd=9.5200e-05 ps=9.9800e-05 $ short and wide to save headroom
XT4B pump2_cb nref vss vss sg13_lv_nmos w=12u l=4u ng=12 ad=2.2800e-12 as=2.5800e-12 pd=1.6560e-05 ps=1.9160e-05 $ half tail
XC4B pump2_b vcasn pump2_cb vss sg13_lv_nmos w=80u l=0.5u ng=40 ad=1.5200e-11 as=1.5800e-11 pd=9.5200e-05 ps=9.9800e-05 $ short and wide to save headroom
XI4A psum vctrl pump2_a vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ input side into the PMOS sum
XI4B vdd tap64 pump2_b vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ matched to the input device
XRD4 pump2_a pump2_b vss rppd w=0.5u l=20.00u b=0 $ step width

* pump3, step at 0.77 vdd, 62.2 uA
XT5A pump3_ca nref vss vss sg13_lv_nmos w=56u l=4u ng=56 ad=1.0640e-11 as=1.0940e-11 pd=7.7280e-05 ps=7.9880e-05 $ half tail
XC5A pump3_a vcasn pump3_ca vss sg13_lv_nmos w=160u l=0.5u ng=80 ad=3.0400e-11 as=3.1000e-11 pd=1.9040e-04 ps=1.9500e-04 $ short and wide to save headroom
XT5B pump3_cb nref vss vss sg13_lv_nmos w=56u l=4u ng=56 ad=1.0640e-11 as=1.0940e-11 pd=7.7280e-05 ps=7.9880e-05 $ half tail
XC5B pump3_b vcasn pump3_cb vss sg13_lv_nmos w=160u l=0.5u ng=80 ad=3.0400e-11 as=3.1000e-11 pd=1.9040e-04 ps=1.9500e-04 $ short and wide to save headroom
XI5A psum vctrl pump3_a vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ input side into the PMOS sum
XI5B vdd tap77 pump3_b vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.0400e-12 as=4.2400e-12 pd=1.7520e-05 ps=2.6120e-05 $ matched to the input device
XRD5 pump3_a pump3_b vss rppd w=0.5u l=7.50u b=0 $ step width

* fold the NMOS segments into the sum
* Keep these at 0.5 um. At 1 um the operating point failed under KLU on three
* of the forty oscillator sweep points at ss and -40 C.
XMPS psum psum vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=2.4320e-11 as=2.5520e-11 pd=1.4016e-04 ps=1.4876e-04 $ wide for low |vgs|, which keeps the pump inputs saturated at the top of the range
XMPO sum psum vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=2.4320e-11 as=2.5520e-11 pd=1.4016e-04 ps=1.4876e-04 $ 1:1 copy into the sum

* output cascode bias, 2.8 uA
XMPC vcas ibias_f vdd vdd sg13_lv_pmos w=5u l=2u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.8 uA, five fingers
XMNC vcas vcas vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ long diode sits one vdsat above the mirror gate

* wide-swing cascode output mirror
* The cascode holds iout over the ring's iin range of 0.45 V to vdd - 0.3 V.
XMNS sumc sum vss vss sg13_lv_nmos w=32u l=4u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ long for low flicker noise
XMCS sum vcas sumc vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=1.2160e-11 as=1.3360e-11 pd=7.0080e-05 ps=7.8680e-05 $ gives XMNS the drain voltage of XMNO
XMNO outc sum vss vss sg13_lv_nmos w=64u l=4u ng=16 ad=1.2160e-11 as=1.3360e-11 pd=7.0080e-05 ps=7.8680e-05 $ twice XMNS, so the band DAC's iin side runs at 8 times the current of the first design
XMCO iout vcas outc vss sg13_lv_nmos w=128u l=0.5u ng=32 ad=2.4320e-11 as=2.5520e-11 pd=1.4016e-04 ps=1.4876e-04 $ output cascode, short for low vgs
Cw_iout iout vss 10f $ wire estimate to the ring
.ends vi
