* vdta_op: quiescent supply current, output offsets and follower drive of the VDTA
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
alter ireps dc = $&ibs_high
op
let idd_high_ua = (-i(vdd) - ibf - ibm - ibs_high - 2 * ibs_low) * 1e6
print idd_high_ua
let offset_xp_high_ua = i(vxp) * 1e6
print offset_xp_high_ua
let offset_xa_high_ua = i(vxa) * 1e6
print offset_xa_high_ua
.endc
.end
