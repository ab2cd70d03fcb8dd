* vdta_in_impedance: impedance of the input node in the direct-mode wiring
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* tail and mirror gate voltages from replica fingers fed by the references,
* the second cell at its high-V_BS end
xrepf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_high}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}

* P, zc and x+ on IN, driven by a unit AC current; Z and the copies held
iin 0 in dc 0 ac 1
vn n 0 0
vz z 0 0
vxa xa 0 0
vxb xb 0 0
xdut in n z in in xa xb vbf vbs vbm 0 vdd vss vdta

.control
* a negative real part at any frequency lets the loop oscillate there
op
ac dec 20 1meg 3g
let z_real = real(v(in))
meas ac real_min min z_real
let z_mag = mag(v(in))
meas ac mag_max max z_mag
let in_real_min_ohm = real_min
let in_mag_max_ohm = mag_max
print in_real_min_ohm in_mag_max_ohm
.endc
.end
