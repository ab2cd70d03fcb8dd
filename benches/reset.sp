* reset: the memcap top powered up with RESET asserted, at both ends of the V_BS range
.include design/memcap/bias.spice

* The rails ramp from 0 over ramp; RESET follows VDD through 2 kOhm and is
* held for hold after the ramp. The bias and V_BS sinks follow the ramp.
* IN is loaded by 1 MOhm and 0.5 pF. A 20 uA cosine at the stimulus
* frequency starts lead periods before release, its amplitude rising over
* three periods as in the loop bench (q zero-mean), and RESET falls to VSS
* at a peak of q. One instance for each V_BS end, low end xlow.
.param ramp=1u hold=25u lead=5.25 amp=20u
.param period={1 / stim_f}
.param release={ramp + hold}
.param start={release - lead * period}
.param rise={3 * period}
.param stop={release + 3 * period}

vdd vdd 0 pwl(0 0 {ramp} {vdd/2})
vss vss 0 pwl(0 0 {ramp} {-vdd/2})
vrst rsrc 0 pwl(0 0 {ramp} {vdd/2} {release} {vdd/2} {release + 0.1n} {-vdd/2})

* input current i = dq/dt with q = e(t) amp/omega sin(omega (t - start))
.func drive(t) {amp * (t < start ? 0 : t < start + rise
+ ? (0.5 - 0.5 * cos(3.14159265358979 * (t - start) / rise)) * cos(6.28318530717959 * stim_f * (t - start))
+   + 0.25 / (rise * stim_f) * sin(3.14159265358979 * (t - start) / rise) * sin(6.28318530717959 * stim_f * (t - start))
+ : cos(6.28318530717959 * stim_f * (t - start)))}

ibl ibl vss pwl(0 0 {ramp} {ibm})
ivl vbl vss pwl(0 0 {ramp} {ibs_low})
rrl rsrc rl 2k
bdl 0 inl i={drive(time)}
rinl inl 0 1meg
cinl inl 0 0.5p
vsl inl pinl 0
xlow pinl vbl ibl rl 0 vdd vss memcap

ibh ibh vss pwl(0 0 {ramp} {ibm})
ivh vbh vss pwl(0 0 {ramp} {ibs_high})
rrh rsrc rh 2k
bdh 0 inh i={drive(time)}
rinh inh 0 1meg
cinh inh 0 0.5p
vsh inh pinh 0
xhigh pinh vbh ibh rh 0 vdd vss memcap

.csparam release={release}
.csparam start={start}
.csparam period={period}
.csparam stop={stop}

.control
* from zero: no operating point
tran 5n $&stop 0 uic
let release_s = 0 * time + release
let start_s = 0 * time + start
let period_s = 0 * time + period
wrdata reset_low.dat v(pinl) i(vsl) v(xlow.c2) v(xlow.vb0) release_s start_s period_s
wrdata reset_high.dat v(pinh) i(vsh) v(xhigh.c2) v(xhigh.vb0) release_s start_s period_s
.endc
.end
