* band current DAC
.subckt band_dac iin ibias band2 band1 band0 itune ifix vdd vss

* input diodes
* Each leg pair has two outputs: the iin side feeds the tuning line and the
* ibias side the fixed line. The iin side carries eight times the V-I current
* of the first design, because its noise reaches the ring unfiltered, while the
* ibias side keeps its scale behind the fixed line's filter.
XP1 iin iin vdd vdd sg13_lv_pmos w=192u l=1u ng=48 ad=3.6480e-11 as=3.7680e-11 pd=2.1024e-04 ps=2.1884e-04 $ eight times the current of the first design at the same iin voltage, twice its length for flicker
XP2 ibias ibias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=3.0400e-12 as=2.7200e-12 pd=1.7520e-05 ps=1.7360e-05 $ unit of the ibias-side legs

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

* leg select on the gates
* A deselected leg has its gates parked at vdd, so no switch carries the leg
* current and the leg keeps all of vdd - vbn as drain voltage.
* code 0, gain 0.761
XNI0 sel0 selb0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI0 sel0 selb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA0 gin0 sel0 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA0 gin0 selb0 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA0 gin0 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB0 gbias0 sel0 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB0 gbias0 selb0 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB0 gbias0 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP30 itune gin0 vdd vdd sg13_lv_pmos w=146.112u l=1u ng=32 ad=2.7761e-11 as=2.9131e-11 pd=1.5827e-04 ps=1.6800e-04 $ band gain times the iin diode
XP40 ifix gbias0 vdd vdd sg13_lv_pmos w=9.132u l=0.5u ng=2 ad=1.7351e-12 as=3.1049e-12 pd=9.8920e-06 ps=1.9624e-05 $ band gain times the ibias diode
* code 1, gain 0.880
XNI1 sel1 selb1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI1 sel1 selb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA1 gin1 sel1 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA1 gin1 selb1 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA1 gin1 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB1 gbias1 sel1 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB1 gbias1 selb1 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB1 gbias1 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP31 itune gin1 vdd vdd sg13_lv_pmos w=168.96u l=1u ng=48 ad=3.2102e-11 as=3.3158e-11 pd=1.8720e-04 ps=1.9484e-04 $ band gain times the iin diode
XP41 ifix gbias1 vdd vdd sg13_lv_pmos w=10.56u l=0.5u ng=3 ad=2.6752e-12 as=2.3936e-12 pd=1.5600e-05 ps=1.5440e-05 $ band gain times the ibias diode
* code 2, gain 1.020
XNI2 sel2 selb2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI2 sel2 selb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA2 gin2 sel2 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA2 gin2 selb2 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA2 gin2 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB2 gbias2 sel2 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB2 gbias2 selb2 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB2 gbias2 sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP32 itune gin2 vdd vdd sg13_lv_pmos w=195.84u l=1u ng=48 ad=3.7210e-11 as=3.8434e-11 pd=2.1408e-04 ps=2.2284e-04 $ band gain times the iin diode
XP42 ifix gbias2 vdd vdd sg13_lv_pmos w=12.24u l=0.5u ng=3 ad=3.1008e-12 as=2.7744e-12 pd=1.7840e-05 ps=1.7680e-05 $ band gain times the ibias diode
* code 3, gain 1.185
XNI3 sel3 selb3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI3 sel3 selb3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA3 gin3 sel3 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA3 gin3 selb3 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA3 gin3 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB3 gbias3 sel3 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB3 gbias3 selb3 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB3 gbias3 sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP33 itune gin3 vdd vdd sg13_lv_pmos w=227.52u l=1u ng=64 ad=4.3229e-11 as=4.4295e-11 pd=2.5184e-04 ps=2.5955e-04 $ band gain times the iin diode
XP43 ifix gbias3 vdd vdd sg13_lv_pmos w=14.22u l=0.5u ng=4 ad=2.7018e-12 as=3.7683e-12 pd=1.5740e-05 ps=2.3450e-05 $ band gain times the ibias diode
* code 4, gain 1.380
XNI4 sel4 selb4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI4 sel4 selb4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA4 gin4 sel4 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA4 gin4 selb4 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA4 gin4 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB4 gbias4 sel4 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB4 gbias4 selb4 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB4 gbias4 sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP34 itune gin4 vdd vdd sg13_lv_pmos w=264.96u l=1u ng=64 ad=5.0342e-11 as=5.1584e-11 pd=2.8928e-04 ps=2.9816e-04 $ band gain times the iin diode
XP44 ifix gbias4 vdd vdd sg13_lv_pmos w=16.56u l=0.5u ng=4 ad=3.1464e-12 as=4.3884e-12 pd=1.8080e-05 ps=2.6960e-05 $ band gain times the ibias diode
* code 5, gain 1.610
XNI5 sel5 selb5 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI5 sel5 selb5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA5 gin5 sel5 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA5 gin5 selb5 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA5 gin5 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB5 gbias5 sel5 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB5 gbias5 selb5 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB5 gbias5 sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP35 itune gin5 vdd vdd sg13_lv_pmos w=309.12u l=1u ng=80 ad=5.8733e-11 as=5.9892e-11 pd=3.3952e-04 ps=3.4785e-04 $ band gain times the iin diode
XP45 ifix gbias5 vdd vdd sg13_lv_pmos w=19.32u l=0.5u ng=5 ad=4.4050e-12 as=4.0958e-12 pd=2.5464e-05 ps=2.5304e-05 $ band gain times the ibias diode
* code 6, gain 1.884
XNI6 sel6 selb6 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI6 sel6 selb6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA6 gin6 sel6 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA6 gin6 selb6 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA6 gin6 sel6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB6 gbias6 sel6 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB6 gbias6 selb6 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB6 gbias6 sel6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP36 itune gin6 vdd vdd sg13_lv_pmos w=361.76u l=1u ng=96 ad=6.8734e-11 as=6.9865e-11 pd=3.9824e-04 ps=4.0638e-04 $ band gain times the iin diode
XP46 ifix gbias6 vdd vdd sg13_lv_pmos w=22.61u l=0.5u ng=6 ad=4.2955e-12 as=5.4259e-12 pd=2.4888e-05 ps=3.3024e-05 $ band gain times the ibias diode
* code 7, gain 2.350
* The top step is larger than the others, so band 7's window top keeps 4 % above
* 1000 MHz at ss and 125 C with the ring's rail 50 mV below vdd.
XNI7 sel7 selb7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 $ minimum, static select
XPI7 sel7 selb7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 $ minimum, static select
XNA7 gin7 sel7 iin vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XPA7 gin7 selb7 iin vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.0800e-12 as=7.2800e-12 pd=3.5040e-05 ps=4.3640e-05 $ wide, its on-resistance noise sits on the leg gate
XUA7 gin7 sel7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XNB7 gbias7 sel7 ibias vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XPB7 gbias7 selb7 ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.3600e-12 as=1.3600e-12 pd=8.6800e-06 ps=8.6800e-06 $ wide for low on-resistance noise
XUB7 gbias7 sel7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7000e-13 as=1.7000e-13 pd=1.6800e-06 ps=1.6800e-06 $ parks the leg off
XP37 itune gin7 vdd vdd sg13_lv_pmos w=451.2u l=1u ng=112 ad=8.5728e-11 as=8.6937e-11 pd=4.9376e-04 ps=5.0242e-04 $ band gain times the iin diode
XP47 ifix gbias7 vdd vdd sg13_lv_pmos w=28.2u l=0.5u ng=7 ad=6.1234e-12 as=5.8011e-12 pd=3.5269e-05 ps=3.5109e-05 $ band gain times the ibias diode
.ends band_dac
