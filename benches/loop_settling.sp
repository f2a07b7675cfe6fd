* behavioural ring and dividers
* The phase lead of fb is kept in ps over the 50 MHz grid, so the node stays
* near zero and the time step follows the reference edges, not the ring.
Bring 0 lead I={ratio} - 1
Clead lead 0 1p
Bdivider fbsharp 0 V={half}*(1 + tanh(sin({omega}*(time - {fb_first}) + {omega}*1e-12*v(lead))/{width}))
Rdivider fbsharp fb {fb_resistance}

* reference through 50 ohm with its pin load
Vref ref_src 0 PWL({ref_pwl})
Rref ref_src ref_in 50
Cpin ref_in 0 0.5p

* pump enable
Vcp_en cp_en 0 PWL(0 0 {enable_at} 0 {enable_end} {vdd})
