* V-I output current against vctrl
* The circuit is the settling run's with the pump off and the reference and
* fb held low, so the current at a vctrl is the one that the settling run's
* ring reads there at its start.
Vcontrol vctrl 0 {low}
Vref_in ref_in 0 0
Vfb fb 0 0
Vcp_en cp_en 0 0

* Seed the bias core near its own state, as the oscillator sweep does.
.nodeset v(xbias.pb)={bias_gate}
.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
dc Vcontrol {low} {high} {step}
wrdata vi_current.txt i(vsense)
rusage all
quit
.endc
.end
