* fingers at one DC operating point
xf da dref dx g g2 vdd 0 fingers
Vda da 0 0.6
Vdref dref 0 0.6
Vg g 0 0.8
Vg2 g2 0 0.8
Vdd vdd 0 1.2
.control
op
let group = -i(vda)
let finger = -i(vdref)
print group finger
quit
.endc
.end
