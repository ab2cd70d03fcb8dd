* vdta_op: rest current by branch, core headroom, output offsets and follower drive of the VDTA
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* tail and mirror gate voltages from replica fingers fed by the bias references
xrepf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}
.csparam ibs_high={ibs_high}
.csparam ibf={ibf}
.csparam ibm={ibm}
.csparam ibs_low={ibs_low}

* inputs and outputs at ground
vp p 0 0
vn n 0 0
vz z 0 0
vzc zc 0 0
vxp xp 0 0
vxa xa 0 0
vxb xb 0 0
xdut p n z zc xp xa xb vbf vbs vbm 0 vdd vss vdta

* lone follower fingers of both pfet flavours at the low-V_BS tail finger
* current, gate on ground. The bulk sits on the source, which gives the least
* source-gate voltage either flavour can have; in the AG cell it is on VDD.
xregular vss 0 sreg sreg sky130_fd_pr__pfet_01v8 w={follow_w} l={follow_l}
ireg vdd sreg {ibs_low}
xlvt vss 0 slvt slvt sky130_fd_pr__pfet_01v8_lvt w={follow_w} l={follow_l}
ilvt vdd slvt {ibs_low}


* Probes of the rest current and core headroom. Each probe is one finger of
* the class it copies, outside the VDTA, with its terminals held by
* controlled sources at the node voltages of the finger it copies; the
* extracted VDTA renumbers its devices, but its nets keep their names.
* The probes run from supplies of their own, so that idd counts the VDTA.
vdd_probe vdp 0 {vdd/2}
vss_probe vsp 0 {-vdd/2}
* A probe finger for every diode and copy of the mirrors and replicas, on
* the node voltages of the finger it copies (written from the sizes by
* bin/mobcap-sizer write)
.include benches/copy_probes.spice

* AG cores, P side of each cell: NMOS from D to X, PMOS from X to E in the
* well VW
ecnf_g cnf_g 0 xdut.apf 0 1
ecnf_s cnf_s 0 xdut.xf 0 1
ecnf_d cnf_d0 0 xdut.dpf 0 1
vcnf cnf_d0 cnf_d 0
xcnf cnf_d cnf_g cnf_s vsp sky130_fd_pr__nfet_01v8_lvt w={core_n_w} l={core_n_l}
ecpf_g cpf_g 0 xdut.bpf 0 1
ecpf_d cpf_d 0 xdut.epf 0 1
ecpf_b cpf_b 0 xdut.vwf 0 1
vcpf cnf_s cpf_s 0
xcpf cpf_d cpf_g cpf_s cpf_b sky130_fd_pr__pfet_01v8_lvt w={core_p_w} l={core_p_l}
ecns_g cns_g 0 xdut.aps 0 1
ecns_s cns_s 0 xdut.xs 0 1
ecns_d cns_d0 0 xdut.dps 0 1
vcns cns_d0 cns_d 0
xcns cns_d cns_g cns_s vsp sky130_fd_pr__nfet_01v8_lvt w={core_n_w} l={core_n_l}
ecps_g cps_g 0 xdut.bps 0 1
ecps_d cps_d 0 xdut.eps 0 1
ecps_b cps_b 0 xdut.vws 0 1
vcps cns_s cps_s 0
xcps cps_d cps_g cps_s cps_b sky130_fd_pr__pfet_01v8_lvt w={core_p_w} l={core_p_l}
.csparam full_f={full_f}
.csparam scaled_f={scaled_f}
.csparam invert_f={invert_f}
.csparam core_n_f={core_n_f}
.csparam full_s={full_s}
.csparam scaled_s={scaled_s}
.csparam invert_s={invert_s}
.csparam core_n_s={core_n_s}
.csparam state_s={state_s}

.control
* supply current without the replica and lone-finger branches, then output
* offsets and follower source-gate voltages
op
let idd_low_ua = (-i(vdd) - ibf - ibm - 3 * ibs_low) * 1e6
print idd_low_ua
let offset_zc_ua = i(vzc) * 1e6
print offset_zc_ua
let offset_z_ua = i(vz) * 1e6
print offset_z_ua
let offset_xp_low_ua = i(vxp) * 1e6
print offset_xp_low_ua
let vsg_follower_mv = v(xdut.aps) * 1e3
print vsg_follower_mv
let vsg_lvt_mv = v(slvt) * 1e3
print vsg_lvt_mv
let vsg_regular_mv = v(sreg) * 1e3
print vsg_regular_mv

* rest current of each branch from the probes, in uA: the sourcing legs of
* the outputs (PMOS probes, whose ammeters read the current negative), the
* inverted branches and the AG cores
let zc_rest_ua = -full_f * (i(vcp_xmfn_dp_opzc) + i(vcp_xmfp_wdiode_pwzc)) * 1e6
let z_rest_ua = -scaled_f * (i(vcp_xmfp_dp_opz) + i(vcp_xmfn_wdiode_pwz)) * 1e6
let invert_f_ua = invert_f * (i(vcp_xmfp_dn_wfeed) + i(vcp_xmfn_dn_wfeed) - i(vcp_xmfp_dp_ufeed) - i(vcp_xmfn_dp_ufeed)) * 1e6
let core_f_ua = 4 * core_n_f * i(vcnf) * 1e6
let core_s_low_ua = 4 * core_n_s * i(vcns) * 1e6
let xp_rest_low_ua = -full_s * (i(vcp_xmsp_dp_opxp) + i(vcp_xmsn_wdiode_pwxp)) * 1e6
let xa_rest_low_ua = -scaled_s * (i(vcp_xmsn_dp_opxa) + i(vcp_xmsp_wdiode_pwxa)) * 1e6
let xb_rest_low_ua = -state_s * (i(vcp_xmsn_dp_opxb) + i(vcp_xmsp_wdiode_pwxb)) * 1e6
let invert_s_low_ua = invert_s * (i(vcp_xmsp_dn_wfeed) + i(vcp_xmsn_dn_wfeed) - i(vcp_xmsp_dp_ufeed) - i(vcp_xmsn_dp_ufeed)) * 1e6

* core headroom: V_DS over V_DSAT + 50 mV of the probe fingers, in mV
let headroom_nf_mv = (@m.xcnf.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcnf.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3 - 50
let headroom_pf_mv = (@m.xcpf.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3 - 50
let headroom_ns_low_mv = (@m.xcns.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcns.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3 - 50
let headroom_ps_low_mv = (@m.xcps.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcps.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3 - 50
print idd_low_ua zc_rest_ua z_rest_ua invert_f_ua core_f_ua core_s_low_ua xp_rest_low_ua xa_rest_low_ua xb_rest_low_ua invert_s_low_ua headroom_nf_mv headroom_pf_mv headroom_ns_low_mv headroom_ps_low_mv > rest_low.txt
* every probe current, for the copy errors that benches/vdta_op.tcl reads
* from the ammeters vcp_*
print all > copies_low.txt
print zc_rest_ua z_rest_ua invert_f_ua core_f_ua core_s_low_ua xp_rest_low_ua xa_rest_low_ua xb_rest_low_ua invert_s_low_ua headroom_nf_mv headroom_pf_mv headroom_ns_low_mv headroom_ps_low_mv

alter ireps dc = $&ibs_high
op
let idd_high_ua = (-i(vdd) - ibf - ibm - ibs_high - 2 * ibs_low) * 1e6
print idd_high_ua
let offset_xp_high_ua = i(vxp) * 1e6
print offset_xp_high_ua
let offset_xa_high_ua = i(vxa) * 1e6
print offset_xa_high_ua
let core_s_high_ua = 4 * core_n_s * i(vcns) * 1e6
let xp_rest_high_ua = -full_s * (i(vcp_xmsp_dp_opxp) + i(vcp_xmsn_wdiode_pwxp)) * 1e6
let xa_rest_high_ua = -scaled_s * (i(vcp_xmsn_dp_opxa) + i(vcp_xmsp_wdiode_pwxa)) * 1e6
let xb_rest_high_ua = -state_s * (i(vcp_xmsn_dp_opxb) + i(vcp_xmsp_wdiode_pwxb)) * 1e6
let invert_s_high_ua = invert_s * (i(vcp_xmsp_dn_wfeed) + i(vcp_xmsn_dn_wfeed) - i(vcp_xmsp_dp_ufeed) - i(vcp_xmsn_dp_ufeed)) * 1e6
let headroom_ns_high_mv = (@m.xcns.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcns.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3 - 50
let headroom_ps_high_mv = (@m.xcps.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcps.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3 - 50
print idd_high_ua core_s_high_ua xp_rest_high_ua xa_rest_high_ua xb_rest_high_ua invert_s_high_ua headroom_ns_high_mv headroom_ps_high_mv > rest_high.txt
print all > copies_high.txt
print core_s_high_ua xp_rest_high_ua xa_rest_high_ua xb_rest_high_ua invert_s_high_ua headroom_ns_high_mv headroom_ps_high_mv
.endc
.end
