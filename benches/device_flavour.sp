* device_flavour: source-gate voltage of a follower finger, regular and low-Vt pfet
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* the VDTA with its second cell at the low-V_BS end and every port at ground
xrepf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
vp p 0 0
vn n 0 0
vz z 0 0
vzc zc 0 0
vxp xp 0 0
vxa xa 0 0
vxb xb 0 0
xdut p n z zc xp xa xb vbf vbs 0 vdd vss vdta

* lone follower fingers of both flavours at the tail finger current, gate on
* ground. The bulk sits on the source, which gives the least source-gate
* voltage either flavour can have; in the AG cell the bulk is on VDD.
xregular vss 0 sreg sreg sky130_fd_pr__pfet_01v8 w={follow_w} l={follow_l}
ireg vdd sreg {ibs_low}
xlvt vss 0 slvt slvt sky130_fd_pr__pfet_01v8_lvt w={follow_w} l={follow_l}
ilvt vdd slvt {ibs_low}

.control
op
let vsg_follower_mv = v(xdut.aps) * 1e3
print vsg_follower_mv
let vsg_lvt_mv = v(slvt) * 1e3
print vsg_lvt_mv
let vsg_regular_mv = v(sreg) * 1e3
print vsg_regular_mv
let half_rail_mv = v(vdd) * 1e3
print half_rail_mv
.endc
.end
