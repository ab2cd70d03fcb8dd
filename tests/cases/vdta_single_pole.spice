* Single-pole VDTA stand-in
.subckt vdta P N Z ZC XP XA XB VBF VBS VBM GND VDD VSS
.param first_pole=150e6 second_pole=150e6 copy_pole=99e6

* Give 2 pi as a parameter, because pi is undefined in the expressions of
* this ngspice.
.param turn=6.283185307179586

* Scale each input stage with the supply (1 mS at 1.8 V) to let the
* low-frequency g_m show which vdd reached the deck.
BF GND FIRST I = (V(P) - V(N)) * (V(VDD) - V(VSS)) / 1.8
RF FIRST GND 1
CF FIRST GND {1 / (turn * first_pole)}

BS GND SECOND I = (V(Z) - V(GND)) * (V(VDD) - V(VSS)) / 1.8
RS SECOND GND 1
CS SECOND GND {1 / (turn * second_pole)}

BC GND COPY I = (V(Z) - V(GND)) * (V(VDD) - V(VSS)) / 1.8
RC COPY GND 1
CC COPY GND {1 / (turn * copy_pole)}

* first cell outputs
GZC ZC GND FIRST GND 1m
GZ Z GND FIRST GND 1m

* second cell outputs
GXP XP GND SECOND GND 1m
GXA XA GND COPY GND 1m
GXB XB GND COPY GND 1m
.ends
