* servo: loop gain of the Z servo with RESET asserted, at both ends of the V_BS range
.include design/memcap/bias.spice

* The memcap cell that this deck instantiates is a copy that
* benches/servo.tcl makes: the gates of the output stage's fingers on the
* held state S are moved to SX, which is joined to S by 1 GH (closed at the
* operating point, open at the frequencies read) and driven through 1 F
* from VINJ. The loop gain is T = -v(S)/v(SX).

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* bias and tuning currents drawn from the block's inputs, RESET asserted,
* and IN driven by a current source, as in the loop bench
ibias ibias vss {ibm}
ivbs vbs vss {ibs_low}
vreset reset 0 {vdd/2}
iin 0 in dc 0

xdut in vbs ibias reset 0 vdd vss memcap

.csparam ibs_high={ibs_high}

.control
* low end first; each data file holds the real and imaginary parts of T
op
ac dec 50 100 100meg
let tr = real(-v(xdut.s) / v(xdut.sx))
let ti = imag(-v(xdut.s) / v(xdut.sx))
wrdata servo_low.dat tr ti
alter ivbs dc = $&ibs_high
op
ac dec 50 100 100meg
let tr = real(-v(xdut.s) / v(xdut.sx))
let ti = imag(-v(xdut.s) / v(xdut.sx))
wrdata servo_high.dat tr ti
.endc
.end
