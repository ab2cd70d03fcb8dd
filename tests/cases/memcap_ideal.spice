* Ideal memcap stand-in for the loop bench, around the ideal VDTA stand-in
.subckt memcap IN VBS IBIAS RESET GND VDD VSS
.param c1=5p c2=5p rbias=100k

* the bench's bias currents run from VDD through these resistors into the
* pins, so that the rails carry them as they carry the block's own
RIB VDD IBIAS {rbias}
RVB VDD VBS {rbias}

* direct mode, as in the memcap top
XV IN GND Z IN IN Z C2 C2 VBS IBIAS GND VDD VSS vdta
CC1 Z GND {c1}
CC2 C2 GND {c2}

* RESET ties C2 to 0 V through a switch
SRESET C2 GND RESET GND reset_switch
.model reset_switch sw vt=0 vh=0.01 ron=1k roff=1e15
.ends
