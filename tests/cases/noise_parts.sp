* noise parts of a kit MOS, kit resistor, kit capacitor and built-in resistor
Vsupply vdd 0 1.2
Vin in 0 0.6 ac 1
XM1 out in 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
XR1 vdd out 0 rppd w=0.5u l=20u b=0
R2 out 0 100k
XC1 out 0 cap_cmim w=5u l=5u
.control
set sqrnoise
set filetype=ascii
noise v(out) Vin dec 1 1k 100k 1
setplot noise1
write noise_parts.raw
.endc
.end
