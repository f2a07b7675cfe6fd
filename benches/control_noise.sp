* control path noise on the ring's bias lines
{includes}
{controls}
{chain}

* ring nodes held at one state of its cycle
{holds}

* bias lines weighted by the ring's gain to each, so the outputs are in Hz
{weights}

* bias-core seed and solver options of this start
{nodesets}
{options}

.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames

* every line, with the parts of each device
noise v(lines_all) Vcontrol {sweep} 1
setplot noise1
write control_devices.raw

* every line but vbp, as if vbp were held
noise v(lines_vbp_held) Vcontrol {sweep}
wrdata control_vbp_held.txt noise3.onoise_spectrum noise3.inoise_spectrum

* vbn alone, referred to vctrl as before the line gains
noise v(xring.vbn) Vcontrol {sweep}
wrdata control_vbn.txt noise5.onoise_spectrum noise5.inoise_spectrum
quit
.endc
.end
