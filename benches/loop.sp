* loop: the memcap top in direct mode at both ends of the V_BS range
.include design/memcap/bias.spice

* Acquisition under RESET in periods, and the periods over which the input's
* amplitude rises. RESET falls at a peak of q, and five periods follow.
.param acquire=12 ramp=3
.param period={1 / stim_f}
.param release={(acquire + 0.25) * period}
.param stop={release + 5 * period}
.param rise={ramp * period}

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* bias and tuning currents drawn from the block's inputs
ibias ibias vss {ibm}
ivbs vbs vss {ibs_low}

* Input current i = dq/dt with q = e(t) I_m/omega sin(omega t), where the
* envelope e rises as a raised cosine over the first periods and stays at 1,
* so that q is zero-mean from the start and i is a plain cosine after it.
bin 0 drive i={stim_i * (time < rise
+ ? (0.5 - 0.5 * cos(3.14159265358979 * time / rise)) * cos(6.28318530717959 * stim_f * time)
+   + 0.25 / (rise * stim_f) * sin(3.14159265358979 * time / rise) * sin(6.28318530717959 * stim_f * time)
+ : cos(6.28318530717959 * stim_f * time))}
vsense drive in 0

vreset reset 0 pwl(0 {vdd/2} {release} {vdd/2} {release + 0.1n} {-vdd/2})

xdut in vbs ibias reset 0 vdd vss memcap

.csparam release={release}
.csparam stop={stop}
.csparam period={period}
.csparam ibs_high={ibs_high}
.csparam supply={vdd}
.csparam c2_farad={stim_c2}

.control
* one transient at each end of the V_BS range, low end first; each data file
* also holds the release time, the period and the supply as constant vectors
tran 0.2n $&stop 0 0.5n
let release_s = 0 * time + release
let period_s = 0 * time + period
let vdd_v = 0 * time + supply
let c2_f = 0 * time + c2_farad
wrdata loop_low.dat v(in) i(vsense) v(xdut.c2) i(vdd) i(vss) release_s period_s vdd_v c2_f
alter ivbs dc = $&ibs_high
tran 0.2n $&stop 0 0.5n
let release_s = 0 * time + release
let period_s = 0 * time + period
let vdd_v = 0 * time + supply
let c2_f = 0 * time + c2_farad
wrdata loop_high.dat v(in) i(vsense) v(xdut.c2) i(vdd) i(vss) release_s period_s vdd_v c2_f
.endc
.end
