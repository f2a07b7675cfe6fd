* hopquad loop on behavioural blocks

* loop
.param fref=50e6 ndiv=18
.param icp=18u rfilt=19k c1=50p c2=2p
.param fvco0=900e6 kvf=0.52 v0=0.6
.param vlock={v0 + ln(ndiv*fref/fvco0)/kvf}

* reference and phase step
.param period={1/fref} tedge=300p rsource=50 cpin=0.5p
.param tfirst=5n kstep=20 step=100p
.param tstep={tfirst + kstep*period}
.param tswitch={tstep - period + 15n}

* PFD timing
.param tdreset=200p tlatch=10p
.param wfb={3.14159265358979*fref*tedge}

* 0..1 logic level of a 0..1 input
.func high(x) {0.5*(1 + tanh((x - 0.5)/0.02))}

* reference source
* The step advances the edges by step. The switch falls in the low half of
* the cycle, where both sources are at 0, so the selected wave stays smooth.
Vearly early 0 pulse(0 {vdd} {tfirst-step} {tedge} {tedge} {period/2-tedge} {period})
Vontime ontime 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Bselect source 0 V=time < {tswitch} ? v(ontime) : v(early)
Rsource source ref {rsource}
Cpin ref 0 {cpin}

* clock levels
* Each level goes through a 5 ps RC. Without a capacitor the time step
* control never sees the logic edges, and the edges land on whole steps.
Bref refsharp 0 V=high(v(ref)/{vdd})
Rref refsharp refclk 1k
Cref refclk 0 5f
Bfb fbsharp 0 V=high(v(fb)/{vdd})
Rfb fbsharp fbclk 1k
Cfb fbclk 0 5f
Breset resetsharp 0 V=high(v(resetdelay))
Rreset resetsharp reset 1k
Creset reset 0 5f

* up flip-flop
* The master opens below a quarter of the clock level and the slave above
* three quarters, so the two latches are never transparent together.
Bupmaster 0 upm I=0.1*((1 - v(reset))*high(0.75 - v(refclk))*(1 - v(upm)) - v(reset)*v(upm))
Cupmaster upm 0 {tlatch*0.1}
Bupslave 0 up I=0.1*((1 - v(reset))*high(v(refclk) - 0.25)*(v(upm) - v(up)) - v(reset)*v(up))
Cupslave up 0 {tlatch*0.1}

* down flip-flop
Bdnmaster 0 dnm I=0.1*((1 - v(reset))*high(0.75 - v(fbclk))*(1 - v(dnm)) - v(reset)*v(dnm))
Cdnmaster dnm 0 {tlatch*0.1}
Bdnslave 0 dn I=0.1*((1 - v(reset))*high(v(fbclk) - 0.25)*(v(dnm) - v(dn)) - v(reset)*v(dn))
Cdnslave dn 0 {tlatch*0.1}

* reset delay
* A lossless line delays both edges of the reset. An RC with a threshold would
* release the reset as soon as up and dn start to fall, leaving them half set.
Bboth both 0 V=v(up)*v(dn)
Treset both 0 resetdelay 0 Z0=50 TD={tdreset}
Rline resetdelay 0 50

* charge pump
Bpump 0 vctrl I={icp}*(v(up) - v(dn))

* loop filter
Rfilt vctrl mid {rfilt}
C1 mid 0 {c1}
C2 vctrl 0 {c2}

* oscillator and divider
* The divided phase is kept as the phase lead of fb in ps over the nominal 50 MHz
* grid. A phase in cycles would grow to thousands and lose ps to reltol.
Bvco 0 lead I={fvco0}*exp({kvf}*(v(vctrl) - {v0}))/({ndiv}*{fref}) - 1
Clead lead 0 1p
Bdivider fb 0 V={vdd/2}*(1 + tanh(sin(2*pi*{fref}*(time + v(lead)*1e-12))/{wfb}))

* phase error in ps
* The integral of up minus dn over one cycle is the fb lag behind ref. It is
* cleared while ref and fb are both low, so each cycle starts from zero.
Berror 0 error I=v(up) - v(dn) - 1e-3*v(error)*(1 - v(refclk))*(1 - v(fbclk))
Cerror error 0 1p

* last times above 5 ps and 2 ps, in us
* The trackers start far past the end of the run, so a step that never shows
* in the error reads as never settled.
Bover5 0 over5 I=2e-3*u(time - {tstep - 1n})*high(v(error)^2 - 24.5)*(time*1e6 - v(over5))
Cover5 over5 0 1p
Bover2 0 over2 I=2e-3*u(time - {tstep - 1n})*high(v(error)^2 - 3.5)*(time*1e6 - v(over2))
Cover2 over2 0 1p

* start in lock
.ic v(vctrl)={vlock} v(mid)={vlock} v(lead)={-(tfirst + tedge/2 + rsource*cpin)*1e12}
.ic v(over5)=1e3 v(over2)=1e3 v(error)=0

.option method=trap reltol=1e-4
.tran 5p 2.5u 0 10p uic

* static error and error after the step
.meas tran step_time param='tstep'
.meas tran ref_period param='period'
.meas tran error_static_ps find v(error) at={tstep - period + 5n}
.meas tran error_step_ps find v(error) at={tstep + 5n}
.meas tran error_1u1_ps find v(error) at={tstep + 1.1u + 5n}
.meas tran error_1u8_ps find v(error) at={tstep + 1.8u + 5n}
.meas tran phase_error_static param='error_static_ps*1e-12'
.meas tran phase_error_step param='error_step_ps*1e-12'
.meas tran phase_error_1u1 param='error_1u1_ps*1e-12'
.meas tran phase_error_1u8 param='error_1u8_ps*1e-12'

* settling, counted in whole cycles from the step
.meas tran over5_us find v(over5) at=2.5u
.meas tran over2_us find v(over2) at=2.5u
.meas tran settle_5ps param='(floor((over5_us*1e-6 - tstep)/period) + 1)*period'
.meas tran settle_2ps param='(floor((over2_us*1e-6 - tstep)/period) + 1)*period'

* mean feedback period over the last ten cycles
.meas tran fb_first when v(fb)={vdd/2} rise=1 td={2.5u - 11.5*period}
.meas tran fb_last when v(fb)={vdd/2} rise=1 td={2.5u - 1.5*period}
.meas tran fb_period_mean param='(fb_last - fb_first)/10'
.meas tran fb_period_error_ppm param='(fb_period_mean/period - 1)*1e6'

.end
