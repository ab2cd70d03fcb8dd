* Mirror cells
* Written by bin/mobcap-sizer write at commit 24ddb6e, the VDTA before its
* outputs were reworked; kept as the reference for the before figures.

.subckt mirror_m D E VB VBN VC OUT VDD VSS
XDP_1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_4 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDN_1 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_2 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_3 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_4 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFF Y VC E VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFVF_1 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XFVF_2 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XSINK_1 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XSINK_2 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XOPOUT_1 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_2 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_3 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_4 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XONOUT_1 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_3 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_4 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
.ends

.subckt mirror_f D E VB VBN VC OUT VDD VSS
XDP_1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_4 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDN_1 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_2 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_3 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_4 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFF Y VC E VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFVF_1 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XFVF_2 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XSINK_1 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XSINK_2 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XOPOUT_1 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_2 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_3 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_4 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_5 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_6 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_7 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_8 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_9 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_10 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_11 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUT_12 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XONOUT_1 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_3 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_4 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_5 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_6 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_7 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_8 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_9 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_10 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_11 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUT_12 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
.ends

.subckt mirror_mk D E VB VBN VC OUTA OUTB VDD VSS
XDP_1 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_2 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDP_4 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDN_1 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_2 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_3 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XDN_4 E Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFF Y VC E VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XFVF_1 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XFVF_2 Y VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
XSINK_1 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XSINK_2 E VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XOPOUTA_1 OUTA D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUTA_2 OUTA D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUTA_3 OUTA D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XOPOUTA_4 OUTA D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XONOUTA_1 OUTA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUTA_2 OUTA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUTA_3 OUTA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XONOUTA_4 OUTA Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
XOPOUTB OUTB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XONOUTB OUTB Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
.ends
