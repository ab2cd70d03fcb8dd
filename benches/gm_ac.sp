* gm_ac: transconductance bandwidth of the extracted VDTA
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

* inputs and outputs, every output held at AC ground
vp p 0 dc 0 ac 0
vn n 0 0
vz z 0 dc 0 ac 0
vzc zc 0 0
vxp xp 0 0
vxa xa 0 0
vxb xb 0 0
xdut p n z zc xp xa xb vbf vbs vbm 0 vdd vss vdta

.control
* first cell: drive P, read zc and z
alter vp acmag = 1
ac dec 40 100k 10g
let zc_s = mag(i(vzc))
let z_s = mag(i(vz))
wrdata gm_f.dat zc_s z_s
alter vp acmag = 0

* second cell at both ends of the V_BS range: drive Z, read x+ and copy A
alter vz acmag = 1
ac dec 40 100k 10g
let xp_s = mag(i(vxp))
let xa_s = mag(i(vxa))
wrdata gm_s_low.dat xp_s xa_s
alter ireps dc = $&ibs_high
ac dec 40 100k 10g
let xp_s = mag(i(vxp))
let xa_s = mag(i(vxa))
wrdata gm_s_high.dat xp_s xa_s
.endc
.end
