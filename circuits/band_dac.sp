* band current DAC
.subckt band_dac iin ibias band2 band1 band0 iout vdd vss

* input diodes
XP1 iin iin vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ keeps iin near 0.6 V at 75 uA
XP2 ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5200e-12 as=2.7200e-12 pd=8.7600e-06 ps=1.7360e-05 $ equal to the iin diode so the legs add both

* bit complements
XN12 bitb2 band2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP12 bitb2 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XN11 bitb1 band1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP11 bitb1 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XN10 bitb0 band0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum
XP10 bitb0 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum

* one-hot decode, active low
* code 0
XN200 selb0 bitb2 dec0a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN201 dec0a bitb1 dec0b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN202 dec0b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP200 selb0 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP201 selb0 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP202 selb0 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 1
XN210 selb1 bitb2 dec1a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN211 dec1a bitb1 dec1b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN212 dec1b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP210 selb1 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP211 selb1 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP212 selb1 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 2
XN220 selb2 bitb2 dec2a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN221 dec2a band1 dec2b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN222 dec2b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP220 selb2 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP221 selb2 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP222 selb2 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 3
XN230 selb3 bitb2 dec3a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN231 dec3a band1 dec3b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN232 dec3b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP230 selb3 bitb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP231 selb3 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP232 selb3 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 4
XN240 selb4 band2 dec4a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN241 dec4a bitb1 dec4b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN242 dec4b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP240 selb4 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP241 selb4 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP242 selb4 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 5
XN250 selb5 band2 dec5a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN251 dec5a bitb1 dec5b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN252 dec5b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP250 selb5 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP251 selb5 bitb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP252 selb5 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 6
XN260 selb6 band2 dec6a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN261 dec6a band1 dec6b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN262 dec6b bitb0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP260 selb6 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP261 selb6 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP262 selb6 bitb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
* code 7
XN270 selb7 band2 dec7a vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN271 dec7a band1 dec7b vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XN272 dec7b band0 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.0320e-13 as=5.0320e-13 pd=3.6400e-06 ps=3.6400e-06 $ three in series
XP270 selb7 band2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP271 selb7 band1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum
XP272 selb7 band0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum

* band legs, one per code
* code 0, gain 0.710
XP30 leg0 iin vdd vdd sg13_lv_pmos w=5.68u l=0.5u ng=1 ad=1.9312e-12 as=1.9312e-12 pd=1.2040e-05 ps=1.2040e-05 $ band gain times the iin diode
XP40 leg0 ibias vdd vdd sg13_lv_pmos w=5.68u l=0.5u ng=1 ad=1.9312e-12 as=1.9312e-12 pd=1.2040e-05 ps=1.2040e-05 $ band gain times the ibias diode
XP50 iout selb0 leg0 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 1, gain 0.820
XP31 leg1 iin vdd vdd sg13_lv_pmos w=6.56u l=0.5u ng=2 ad=1.2464e-12 as=2.2304e-12 pd=7.3200e-06 ps=1.4480e-05 $ band gain times the iin diode
XP41 leg1 ibias vdd vdd sg13_lv_pmos w=6.56u l=0.5u ng=2 ad=1.2464e-12 as=2.2304e-12 pd=7.3200e-06 ps=1.4480e-05 $ band gain times the ibias diode
XP51 iout selb1 leg1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 2, gain 0.950
XP32 leg2 iin vdd vdd sg13_lv_pmos w=7.6u l=0.5u ng=2 ad=1.4440e-12 as=2.5840e-12 pd=8.3600e-06 ps=1.6560e-05 $ band gain times the iin diode
XP42 leg2 ibias vdd vdd sg13_lv_pmos w=7.6u l=0.5u ng=2 ad=1.4440e-12 as=2.5840e-12 pd=8.3600e-06 ps=1.6560e-05 $ band gain times the ibias diode
XP52 iout selb2 leg2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 3, gain 1.090
XP33 leg3 iin vdd vdd sg13_lv_pmos w=8.72u l=0.5u ng=2 ad=1.6568e-12 as=2.9648e-12 pd=9.4800e-06 ps=1.8800e-05 $ band gain times the iin diode
XP43 leg3 ibias vdd vdd sg13_lv_pmos w=8.72u l=0.5u ng=2 ad=1.6568e-12 as=2.9648e-12 pd=9.4800e-06 ps=1.8800e-05 $ band gain times the ibias diode
XP53 iout selb3 leg3 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 4, gain 1.260
XP34 leg4 iin vdd vdd sg13_lv_pmos w=10.08u l=0.5u ng=3 ad=2.5536e-12 as=2.2848e-12 pd=1.4960e-05 ps=1.4800e-05 $ band gain times the iin diode
XP44 leg4 ibias vdd vdd sg13_lv_pmos w=10.08u l=0.5u ng=3 ad=2.5536e-12 as=2.2848e-12 pd=1.4960e-05 ps=1.4800e-05 $ band gain times the ibias diode
XP54 iout selb4 leg4 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 5, gain 1.450
XP35 leg5 iin vdd vdd sg13_lv_pmos w=11.6u l=0.5u ng=3 ad=2.9387e-12 as=2.6293e-12 pd=1.6987e-05 ps=1.6827e-05 $ band gain times the iin diode
XP45 leg5 ibias vdd vdd sg13_lv_pmos w=11.6u l=0.5u ng=3 ad=2.9387e-12 as=2.6293e-12 pd=1.6987e-05 ps=1.6827e-05 $ band gain times the ibias diode
XP55 iout selb5 leg5 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 6, gain 1.680
XP36 leg6 iin vdd vdd sg13_lv_pmos w=13.44u l=0.5u ng=3 ad=3.4048e-12 as=3.0464e-12 pd=1.9440e-05 ps=1.9280e-05 $ band gain times the iin diode
XP46 leg6 ibias vdd vdd sg13_lv_pmos w=13.44u l=0.5u ng=3 ad=3.4048e-12 as=3.0464e-12 pd=1.9440e-05 ps=1.9280e-05 $ band gain times the ibias diode
XP56 iout selb6 leg6 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
* code 7, gain 1.940
XP37 leg7 iin vdd vdd sg13_lv_pmos w=15.52u l=0.5u ng=4 ad=2.9488e-12 as=4.1128e-12 pd=1.7040e-05 ps=2.5400e-05 $ band gain times the iin diode
XP47 leg7 ibias vdd vdd sg13_lv_pmos w=15.52u l=0.5u ng=4 ad=2.9488e-12 as=4.1128e-12 pd=1.7040e-05 ps=2.5400e-05 $ band gain times the ibias diode
XP57 iout selb7 leg7 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8000e-13 as=6.8000e-13 pd=2.7600e-06 ps=5.3600e-06 $ switch, small drop
.ends band_dac
