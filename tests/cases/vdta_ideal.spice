* Ideal VDTA stand-in for the case decks and the vdta_dc bench
.subckt vdta P N Z ZC XP XA XB VBF VBS VBM GND VDD VSS
.param gmf=1m gms=1m m=3 k={1/6} quiescent=0.5m residue=0
+ track=1 even=0 satf=1 sats=1

* first cell: zc sinks and z sources g_mF v_in, z scaled by 1/m; both
* saturate as satf tanh(g_mF v_in/satf), a linear transfer at the default
* satf of 1 A
BZC ZC GND I = satf * tanh(gmf * (V(P) - V(N)) / satf)
BZ GND Z I = satf * tanh(gmf * (V(P) - V(N)) / satf) / m

* second cell: x+ sources g_mS v_z, saturating as sats tanh(g_mS v_z/sats),
* with an even part; copies A and B sink the linear g_mS v_z scaled by 1/m
* and k, with a tracking factor
BXP GND XP I = sats * tanh(gms * V(Z, GND) / sats) + even * V(Z, GND) * V(Z, GND)
BXA XA GND I = track * gms * V(Z, GND) / m
BXB XB GND I = track * k * gms * V(Z, GND)

* a fixed supply current for the deck to find, and a rest residue at Z
IQ VDD VSS {quiescent}
IRZ GND Z {residue}
.ends
