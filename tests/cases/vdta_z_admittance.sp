* vdta_z_admittance: admittance of Z with the VDTA wired as in the direct-mode loop
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* tail and mirror gate voltages from replica fingers fed by the references
xrepf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}
.csparam ibs_high={ibs_high}

* p, zc and x+ on the input node, which is left to the VDTA; z and copy A
* on Z, driven by the probe; copy B held at ground
vz z 0 dc 0 ac 1
vxb xb 0 0
xdut in 0 z in in z xb vbf vbs vbm 0 vdd vss vdta

.control
* real part of the current the VDTA takes from Z, at 10 MHz
ac lin 1 10meg 10meg
let g_z_low_us = real(-i(vz)) * 1e6
print g_z_low_us
alter ireps dc = $&ibs_high
ac lin 1 10meg 10meg
let g_z_high_us = real(-i(vz)) * 1e6
print g_z_high_us
.endc
.end
