* VDTA schematic netlist
* Written by bin/mobcap-sizer write at commit 24ddb6e, the VDTA before its
* outputs were reworked; kept as the reference for the before figures.
* Each AG cell is two instances of its half cell.

.include "ag_half.spice"
.include "mirror.spice"

.subckt vdta_core P N Z ZC XP XA XB VBF VBS GND VDD VSS
XF1 P N VBF VBNF VCF XF APF ANF BPF BNF DPF DNF EPF ENF VDD VSS ag_half_f
XF2 P N VBF VBNF VCF XF APF ANF BPF BNF DPF DNF EPF ENF VDD VSS ag_half_f
XMFP DPF EPF VBF VBNF VCF Z VDD VSS mirror_m
XMFN DNF ENF VBF VBNF VCF ZC VDD VSS mirror_f
XS1 Z GND VBS VBNS VCS XS APS ANS BPS BNS DPS DNS EPS ENS VDD VSS ag_half_s
XS2 Z GND VBS VBNS VCS XS APS ANS BPS BNS DPS DNS EPS ENS VDD VSS ag_half_s
XMSP DPS EPS VBS VBNS VCS XP VDD VSS mirror_f
XMSN DNS ENS VBS VBNS VCS XA XB VDD VSS mirror_mk
.ends

* wrapper with the mirror bias port of the reworked VDTA, which the
* first VDTA does not have (its mirrors take the tail gate voltages)
.subckt vdta P N Z ZC XP XA XB VBF VBS VBM GND VDD VSS
XCORE P N Z ZC XP XA XB VBF VBS GND VDD VSS vdta_core
.ends
