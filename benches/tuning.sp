* tuning: C_M at the origin of the memcap top at both ends of the V_BS range
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* bias and tuning currents drawn from the block's inputs; RESET asserted,
* so that C2 sits at V_BF0
ibias ibias vss {ibm}
ivbs vbs vss {ibs_low}
vreset reset 0 {vdd/2}

* a small current probe into IN
iprobe 0 in dc 0 ac 1

xdut in vbs ibias reset 0 vdd vss memcap

.csparam ibs_high={ibs_high}
.csparam stim_f={stim_f}

.control
* the input impedance at the stimulus frequency at each end, low end first
op
ac lin 1 $&stim_f $&stim_f
let zr = real(v(in))
let zi = imag(v(in))
wrdata tuning_low.dat zr zi
alter ivbs dc = $&ibs_high
op
ac lin 1 $&stim_f $&stim_f
let zr = real(v(in))
let zi = imag(v(in))
wrdata tuning_high.dat zr zi
.endc
.end
