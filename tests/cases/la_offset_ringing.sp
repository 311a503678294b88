* Two gm-C integrators in a loop ring at 0.39 MHz (gm = 2 pi f C), damped by Rdamp on la_p0.
.param capacitance=1e-9
.param transconductance=2.450442e-3
Ca la_p0 0 {capacitance}
Cb b0 0 {capacitance}
Gb 0 b0 la_p0 0 {transconductance}
Ga la_p0 0 b0 0 {transconductance}
Rdamp la_p0 0 {damping}
Rn la_n0 0 1k
