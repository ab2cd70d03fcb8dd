* Ideal Eq. 3 memcap stand-in for the loop bench, with an optional pole
* The first cell follows Eq. 4 at the voltage on C2, through one pole at fp
* on its input; the second cell is g_mS with copies of exactly 1/m and k.
.subckt memcap IN VBS IBIAS RESET GND VDD VSS
.param kf=2m vtpf=0 rail=0.9 vbf0=0 gms=0.47m m=3 k={1/6} fp=1e15
.param c1=5p c2=5p rbias=100k

* the bench's bias currents
RIB VDD IBIAS {rbias}
RVB VDD VBS {rbias}

* first cell's input through one pole, as a 1 ohm, 1/(2 pi fp) F RC
EPOLE POLEIN GND IN GND 1
RPOLE POLEIN POLE 1
CPOLE POLE GND {1 / (6.28318530717959 * fp)}

* zc and x+ on IN, z and copy A on Z, copy B on C2
BZC IN GND I = {kf} * ({rail} - V(C2) - {vtpf}) * V(POLE)
BXP GND IN I = {gms} * V(Z)
BZ GND Z I = {kf} * ({rail} - V(C2) - {vtpf}) * V(POLE) / {m}
BXA Z GND I = {gms} * V(Z) / {m}
BXB C2 GND I = {k} * {gms} * V(Z)
CC1 Z GND {c1}
CC2 C2 GND {c2}

* RESET ties C2 to V_BF0 while asserted
VB0 B0 GND {vbf0}
SRESET C2 B0 RESET GND reset_switch
.model reset_switch sw vt=0 vh=0.01 ron=1m roff=1e18
.ends
