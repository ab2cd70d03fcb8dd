* Half AG cells
* Written by bin/mobcap-sizer write at commit 24ddb6e, the VDTA before its
* outputs were reworked; kept as the reference for the before figures.
* A half holds half the fingers of every device on both sides.

.subckt ag_half_f INP INN VB VBN VC X AP AN BP BN DP DN EP EN VDD VSS
XTAILP_1 AP VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILP_2 AP VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILN_1 AN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILN_2 AN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XREF_1 VBN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XREF_2 VBN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XVCREF VC VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XFPP_1 VSS INP AP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPP_2 VSS INP AP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPN_1 VSS INN AN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPN_2 VSS INN AN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFNP VDD INP BP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XFNN VDD INN BN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XCPP_1 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_2 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_3 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_4 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_1 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_2 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_3 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_4 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCNP_1 DP AP X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNP_2 DP AP X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNN_1 DN AN X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNN_2 DN AN X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XBNP_1 BP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNP_2 BP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNN_1 BN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNN_2 BN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBDIODE_1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBDIODE_2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XVCDIODE VC VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends

.subckt ag_half_s INP INN VB VBN VC X AP AN BP BN DP DN EP EN VDD VSS
XTAILP_1 AP VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILP_2 AP VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILN_1 AN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XTAILN_2 AN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XREF_1 VBN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XREF_2 VBN VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XVCREF VC VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XFPP_1 VSS INP AP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPP_2 VSS INP AP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPN_1 VSS INN AN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFPN_2 VSS INN AN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XFNP VDD INP BP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XFNN VDD INN BN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XCPP_1 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_2 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_3 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPP_4 EP BP X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_1 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_2 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_3 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCPN_4 EN BN X X sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XCNP_1 DP AP X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNP_2 DP AP X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNN_1 DN AN X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XCNN_2 DN AN X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XBNP_1 BP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNP_2 BP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNN_1 BN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBNN_2 BN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBDIODE_1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XBDIODE_2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XVCDIODE VC VC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4
.ends
