* Ideal VDTA stand-in for the loop deck
.subckt vdta P N Z ZC XP XA XB VBF VBS VBM GND VDD VSS
.param gmf=1m gms=1m m=3 k={1/6} quiescent=0.5m residue=0
+ track=1 even=0

* first cell: zc sinks and z sources g_mF v_in, z scaled by 1/m
BZC ZC GND I = gmf * (V(P) - V(N))
BZ GND Z I = gmf * (V(P) - V(N)) / m

* second cell: x+ sources g_mS v_z, with an even part, and copies A and B
* sink it scaled by 1/m and k, with a tracking factor
BXP GND XP I = gms * V(Z, GND) + even * V(Z, GND) * V(Z, GND)
BXA XA GND I = track * gms * V(Z, GND) / m
BXB XB GND I = track * k * gms * V(Z, GND)

* a fixed supply current for the deck to find, and a rest residue at Z
IQ VDD VSS {quiescent}
IRZ GND Z {residue}
.ends
