* Bias currents

.subckt bias ib_cp ib_vi ib_ring ib_cmp ib_mon vdd vss

* beta multiplier core, 10 uA a branch
XMP1 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05 $ 2.5 uA fingers, long for matching
XMP2 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05 $ 1:1 with XMP1
XMN1 nb nb vss vss sg13_lv_nmos w=12u l=4u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 3 um fingers at 2.5 uA
XMC2 pb vcasn pbc vss sg13_lv_nmos w=48u l=1u ng=16 ad=9.12e-12 as=1.002e-11 pd=5.408e-05 ps=6.068e-05 $ cascode cuts the vdd dependence
XMN2 pbc nb rs vss sg13_lv_nmos w=48u l=4u ng=16 ad=9.12e-12 as=1.002e-11 pd=5.408e-05 ps=6.068e-05 $ four times XMN1
XRS rs vss vss rppd w=2u l=61.07u b=0 $ sets gm of XMN1 near 1/rs

* start-up
* XMSW holds start high while the core is off, and XMSS then pulls pb down.
XMSW start vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ about 1 uA pull-up
XMSD start nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ holds start low once nb is up
XMSS pb start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ small, only has to pull pb off vdd

* nmos reference for the outputs
* Each reference is a diode under a cascode diode of the outputs' size, so the
* outputs' mains sit at the reference's own gate voltage at any temperature. A
* shared cascode line cannot track the mains' gates, and the wide-swing form
* it replaces left its diode-side cascodes in triode at 125 C.
XMP3 nmcas pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05 $ 10 uA copy of the core
XMCM nmcas nmcas nm vss sg13_lv_nmos w=12u l=2u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ cascode diode, same fingers as the output cascodes
XMNM nm nm vss vss sg13_lv_nmos w=12u l=4u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ same fingers as the outputs

* core cascode bias
* Half of this current is vdd/R, and the core share starts XMC2 at power-up.
XMP4 vcasn pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ 2.5 uA of the core
XMKR vcasn gcp vdd vdd sg13_lv_pmos w=5u l=1u ng=5 ad=1.14e-12 as=1.06e-12 pd=8.28e-06 ps=8.12e-06 $ 2.5 uA of vdd/R
XRK vcasn nk vss rppd w=1u l=154.5u b=0 $ puts XMN2's drain about 0.2 V above vss
XMNK nk nk vss vss sg13_lv_nmos w=6u l=4u ng=2 ad=1.14e-12 as=2.04e-12 pd=6.76e-06 ps=1.336e-05 $ same finger density as the mains

* ib_cmp, 10 uA
XC_ib_cmp ib_cmp nmcas ib_cmp_c vss sg13_lv_nmos w=12u l=2u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ cascode keeps the current from 0.4 V up
XM_ib_cmp ib_cmp_c nm vss vss sg13_lv_nmos w=12u l=4u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 2.5 uA fingers

* ib_mon, 10 uA
XC_ib_mon ib_mon nmcas ib_mon_c vss sg13_lv_nmos w=12u l=2u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ cascode keeps the current from 0.4 V up
XM_ib_mon ib_mon_c nm vss vss sg13_lv_nmos w=12u l=4u ng=4 ad=2.28e-12 as=3.18e-12 pd=1.352e-05 ps=2.012e-05 $ 2.5 uA fingers

* vdd/R pump current
* The voltage across XRCP is 0.285 vdd, so ib_cp times the filter resistor
* (same rppd width and length) tracks vdd and cancels the process spread of R.
XRD1 vdd vref vss rppd w=1u l=553u b=0 $ 0.715 of the divider
XRD2 vref vss vss rppd w=1u l=220.3u b=0 $ 0.285 of the divider
XRCP scp vss vss rppd w=1u l=73.68u b=0 $ matches the loop filter resistor
XMCP scp gcp vdd vdd sg13_lv_pmos w=36u l=1u ng=36 ad=6.84e-12 as=7.14e-12 pd=4.968e-05 ps=5.228e-05 $ 18 uA in 0.5 uA fingers
XMPD gcp gcp vdd vdd sg13_lv_pmos w=36u l=1u ng=36 ad=6.84e-12 as=7.14e-12 pd=4.968e-05 ps=5.228e-05 $ diode that every vdd/R copy mirrors
XMGD gcp aout vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ second stage, low gm for a stable loop

* error amplifier, 5 uA
* The amplifier drives the diode branch rather than XMCP, because a 0.3 V input
* level leaves no headroom to reach the XMCP gate directly at 1.14 V.
XMAT atail pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ two core fingers
XMAA amir vref atail vdd sg13_lv_pmos w=4u l=1u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ reference input
XMAB aout scp atail vdd sg13_lv_pmos w=4u l=1u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ feedback input
XMAM amir amir vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ near zero tempco density, so amir stays at aout
XMAO aout amir vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ mirror load
XCCP aout vss cap_cmim w=2.58e-05 l=2.58e-05 $ dominant pole of the loop

* ib_cp output
XMCQ ncpcas gcp vdd vdd sg13_lv_pmos w=37u l=1u ng=37 ad=7.22e-12 as=7.14e-12 pd=5.244e-05 ps=5.228e-05 $ copy of XMCP, one finger over for its drain two diodes up
XMCC ncpcas ncpcas ncp vss sg13_lv_nmos w=18u l=2u ng=6 ad=3.42e-12 as=4.32e-12 pd=2.028e-05 ps=2.688e-05 $ cascode diode, same fingers as XC_ib_cp
XMCN ncp ncp vss vss sg13_lv_nmos w=18u l=4u ng=6 ad=3.42e-12 as=4.32e-12 pd=2.028e-05 ps=2.688e-05 $ 3 uA fingers
XC_ib_cp ib_cp ncpcas ib_cp_c vss sg13_lv_nmos w=18u l=2u ng=6 ad=3.42e-12 as=4.32e-12 pd=2.028e-05 ps=2.688e-05 $ cascode keeps the current from 0.4 V up
XM_ib_cp ib_cp_c ncp vss vss sg13_lv_nmos w=18u l=4u ng=6 ad=3.42e-12 as=4.32e-12 pd=2.028e-05 ps=2.688e-05 $ 1:1 copy of XMCN

* V-I reference, 15 uA of vdd/R and 5 uA of the core
* The core share makes the V-I segment currents, and with them the tuning
* slope, rise about 21 % from -40 C to 125 C. That offsets the fall of the
* ring's frequency-to-current exponent (0.68 to 0.56) over the same range.
XMZR nzcas gcp vdd vdd sg13_lv_pmos w=31u l=1u ng=31 ad=6.08e-12 as=6e-12 pd=4.416e-05 ps=4.4e-05 $ vdd/R share, one finger over the ratio for its drain two diodes up
XMZG nzcas pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 $ core share
XMZC nzcas nzcas nz vss sg13_lv_nmos w=24u l=2u ng=8 ad=4.56e-12 as=5.46e-12 pd=2.704e-05 ps=3.364e-05 $ cascode diode, same fingers as XC_ib_vi
XMZN nz nz vss vss sg13_lv_nmos w=24u l=4u ng=8 ad=4.56e-12 as=5.46e-12 pd=2.704e-05 ps=3.364e-05 $ 2.5 uA fingers

* ib_vi, 20 uA
XC_ib_vi ib_vi nzcas ib_vi_c vss sg13_lv_nmos w=24u l=2u ng=8 ad=4.56e-12 as=5.46e-12 pd=2.704e-05 ps=3.364e-05 $ cascode keeps the current from 0.4 V up
XM_ib_vi ib_vi_c nz vss vss sg13_lv_nmos w=24u l=4u ng=8 ad=4.56e-12 as=5.46e-12 pd=2.704e-05 ps=3.364e-05 $ 1:1 copy of XMZN

* ring reference, vdd/R less a core share
* Taking core current away makes ib_ring fall about 12 % from -40 C to 125 C.
* ib_ring is the fixed part of the ring current, so the lower ib_ring and the
* larger V-I slope turn the tuning curve about the window while the frequency
* at a fixed band and vctrl holds within a few percent.
XMRR nrcas gcp vdd vdd sg13_lv_pmos w=77u l=1u ng=77 ad=1.482e-11 as=1.474e-11 pd=0.00010764 ps=0.00010748 $ 37.5 uA of vdd/R, two fingers over the ratio for its drain two diodes up
XMRK nrcas nmcas nrk vss sg13_lv_nmos w=6u l=2u ng=2 ad=1.14e-12 as=2.04e-12 pd=6.76e-06 ps=1.336e-05 $ half of XMCM, so XMRS sits at XMNM's drain voltage
XMRS nrk nm vss vss sg13_lv_nmos w=6u l=4u ng=2 ad=1.14e-12 as=2.04e-12 pd=6.76e-06 ps=1.336e-05 $ 5 uA of the core taken away
XMRC nrcas nrcas nr vss sg13_lv_nmos w=39u l=2u ng=13 ad=7.41e-12 as=8.32e-12 pd=4.394e-05 ps=5.054e-05 $ cascode diode, same fingers as XC_ib_ring
XMRN nr nr vss vss sg13_lv_nmos w=39u l=4u ng=13 ad=7.41e-12 as=8.32e-12 pd=4.394e-05 ps=5.054e-05 $ 2.5 uA fingers

* ib_ring, 32.5 uA
XC_ib_ring ib_ring nrcas ib_ring_c vss sg13_lv_nmos w=39u l=2u ng=13 ad=7.41e-12 as=8.32e-12 pd=4.394e-05 ps=5.054e-05 $ cascode keeps the current from 0.4 V up
* Filter the output gate only, so the diode still sets the DC current. Bias
* noise above 80 kHz then stays out of the ring's fixed current.
XRFR nr nrf vss rppd w=0.5u l=1000u b=0 $ 520 kohm, corner near 80 kHz with XCFR
XCFR nrf vss cap_cmim w=50u l=50u $ 3.75 pF, to vss like the NMOS sources
XM_ib_ring ib_ring_c nrf vss vss sg13_lv_nmos w=39u l=4u ng=13 ad=7.41e-12 as=8.32e-12 pd=4.394e-05 ps=5.054e-05 $ 1:1 copy of XMRN

.ends bias
