* Ideal stand-in of the memcap cell for the servo bench (hand-written)
*
* The servo loop of the memcap cell with ideal elements: an output-stage
* finger XOP_1 drives a current gm_o v(S) into Z (conductance G_Z), copy B
* sinks g_B v(Z) from C2 (the tie R and C2 to ground), and the integrator
* puts gm_f v(C2) into the held state S (C_S to ground). With
* gm_o/G_Z = 1, g_B R = 1 and gm_f/C_S = 2 pi 100 kHz the loop gain is
* T = (w_u/s) / (1 + s R C2) with w_u = 2 pi 100 kHz; R C2 sets the pole at
* fp (param, default 100 kHz). With fp = 100 kHz the crossover is at
* 0.786 fp and the margin 90 - atan(0.786) = 51.83 degrees.
.param fp=100k
.subckt op_finger D G S B
gout S D G S 100u
.ends op_finger
.subckt memcap IN VBS IBIAS RESET GND VDD VSS
XOP_1 Z S GND VSS op_finger
rz Z GND 10k
gb C2 GND Z GND 10u
rtie C2 GND 100k
ctie C2 GND {1 / (6.28318530717959 * fp * 100k)}
gf GND S C2 GND {6.28318530717959 * 100k * 1p}
cs S GND 1p
rs S GND 1e12
rin IN GND 1k
.ends memcap
