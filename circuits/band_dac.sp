* band current DAC
.subckt band_dac iin ibias band2 band1 band0 iout vdd vss

* input diodes
XP1 iin iin vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=3.0400e-12 as=2.7200e-12 pd=1.7520e-05 ps=1.7360e-05 $ keeps iin above 0.5 V at 75 uA and the slow corner
XP2 ibias ibias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=3.0400e-12 as=2.7200e-12 pd=1.7520e-05 ps=1.7360e-05 $ equal to the iin diode so the legs add both

* bit complements
XN12 bitb2 band2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP12 bitb2 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XN11 bitb1 band1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP11 bitb1 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XN10 bitb0 band0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP10 bitb0 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select

* one-hot decode, active low
* code 0
XN200 selb0 bitb2 dec0a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN201 dec0a bitb1 dec0b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN202 dec0b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP200 selb0 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP201 selb0 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP202 selb0 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 1
XN210 selb1 bitb2 dec1a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN211 dec1a bitb1 dec1b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN212 dec1b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP210 selb1 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP211 selb1 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP212 selb1 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 2
XN220 selb2 bitb2 dec2a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN221 dec2a band1 dec2b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN222 dec2b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP220 selb2 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP221 selb2 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP222 selb2 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 3
XN230 selb3 bitb2 dec3a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN231 dec3a band1 dec3b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN232 dec3b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP230 selb3 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP231 selb3 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP232 selb3 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 4
XN240 selb4 band2 dec4a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN241 dec4a bitb1 dec4b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN242 dec4b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP240 selb4 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP241 selb4 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP242 selb4 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 5
XN250 selb5 band2 dec5a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN251 dec5a bitb1 dec5b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN252 dec5b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP250 selb5 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP251 selb5 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP252 selb5 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 6
XN260 selb6 band2 dec6a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN261 dec6a band1 dec6b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN262 dec6b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP260 selb6 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP261 selb6 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP262 selb6 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
* code 7
XN270 selb7 band2 dec7a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN271 dec7a band1 dec7b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XN272 dec7b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ wider for three in series
XP270 selb7 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP271 selb7 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XP272 selb7 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select

* band legs, one per code
* code 0, gain 0.761
XP30 leg0 iin vdd vdd sg13_lv_pmos w=9.132u l=0.5u ng=2 ad=1.7351e-12 as=3.1049e-12 pd=9.8920e-06 ps=1.9624e-05 $ band gain times the iin diode
XP40 leg0 ibias vdd vdd sg13_lv_pmos w=9.132u l=0.5u ng=2 ad=1.7351e-12 as=3.1049e-12 pd=9.8920e-06 ps=1.9624e-05 $ band gain times the ibias diode
XP50 iout selb0 leg0 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 1, gain 0.880
XP31 leg1 iin vdd vdd sg13_lv_pmos w=10.56u l=0.5u ng=3 ad=2.6752e-12 as=2.3936e-12 pd=1.5600e-05 ps=1.5440e-05 $ band gain times the iin diode
XP41 leg1 ibias vdd vdd sg13_lv_pmos w=10.56u l=0.5u ng=3 ad=2.6752e-12 as=2.3936e-12 pd=1.5600e-05 ps=1.5440e-05 $ band gain times the ibias diode
XP51 iout selb1 leg1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 2, gain 1.020
XP32 leg2 iin vdd vdd sg13_lv_pmos w=12.24u l=0.5u ng=3 ad=3.1008e-12 as=2.7744e-12 pd=1.7840e-05 ps=1.7680e-05 $ band gain times the iin diode
XP42 leg2 ibias vdd vdd sg13_lv_pmos w=12.24u l=0.5u ng=3 ad=3.1008e-12 as=2.7744e-12 pd=1.7840e-05 ps=1.7680e-05 $ band gain times the ibias diode
XP52 iout selb2 leg2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 3, gain 1.185
XP33 leg3 iin vdd vdd sg13_lv_pmos w=14.22u l=0.5u ng=4 ad=2.7018e-12 as=3.7683e-12 pd=1.5740e-05 ps=2.3450e-05 $ band gain times the iin diode
XP43 leg3 ibias vdd vdd sg13_lv_pmos w=14.22u l=0.5u ng=4 ad=2.7018e-12 as=3.7683e-12 pd=1.5740e-05 ps=2.3450e-05 $ band gain times the ibias diode
XP53 iout selb3 leg3 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 4, gain 1.380
XP34 leg4 iin vdd vdd sg13_lv_pmos w=16.56u l=0.5u ng=4 ad=3.1464e-12 as=4.3884e-12 pd=1.8080e-05 ps=2.6960e-05 $ band gain times the iin diode
XP44 leg4 ibias vdd vdd sg13_lv_pmos w=16.56u l=0.5u ng=4 ad=3.1464e-12 as=4.3884e-12 pd=1.8080e-05 ps=2.6960e-05 $ band gain times the ibias diode
XP54 iout selb4 leg4 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 5, gain 1.610
XP35 leg5 iin vdd vdd sg13_lv_pmos w=19.32u l=0.5u ng=5 ad=4.4050e-12 as=4.0958e-12 pd=2.5464e-05 ps=2.5304e-05 $ band gain times the iin diode
XP45 leg5 ibias vdd vdd sg13_lv_pmos w=19.32u l=0.5u ng=5 ad=4.4050e-12 as=4.0958e-12 pd=2.5464e-05 ps=2.5304e-05 $ band gain times the ibias diode
XP55 iout selb5 leg5 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 6, gain 1.884
XP36 leg6 iin vdd vdd sg13_lv_pmos w=22.61u l=0.5u ng=6 ad=4.2955e-12 as=5.4259e-12 pd=2.4888e-05 ps=3.3024e-05 $ band gain times the iin diode
XP46 leg6 ibias vdd vdd sg13_lv_pmos w=22.61u l=0.5u ng=6 ad=4.2955e-12 as=5.4259e-12 pd=2.4888e-05 ps=3.3024e-05 $ band gain times the ibias diode
XP56 iout selb6 leg6 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
* code 7, gain 2.210
XP37 leg7 iin vdd vdd sg13_lv_pmos w=26.52u l=0.5u ng=7 ad=5.7586e-12 as=5.4555e-12 pd=3.3349e-05 ps=3.3189e-05 $ band gain times the iin diode
XP47 leg7 ibias vdd vdd sg13_lv_pmos w=26.52u l=0.5u ng=7 ad=5.7586e-12 as=5.4555e-12 pd=3.3349e-05 ps=3.3189e-05 $ band gain times the ibias diode
XP57 iout selb7 leg7 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, drop small against the leg headroom
.ends band_dac
