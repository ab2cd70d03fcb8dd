* vdta_dc: DC transfer and Z-node admittance of the VDTA for the loop rows
.include design/memcap/bias.spice

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* tail and mirror gate voltages from replica fingers fed by the bias
* references. The first cell's control VBF is V_BF0 plus a shift that the
* control script sets to the V_C2 swing of the loop.
xrepf vbf0 vbf0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf0 vss {ibf}
vshift vbf vbf0 0
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}
.csparam ibs_high={ibs_high}
.csparam m={scale_m}
.csparam stim_i={stim_i}
.csparam stim_f={stim_f}
.csparam stim_c1={stim_c1}
.csparam stim_c2={stim_c2}

* The transfer curves are taken on a slow ramp in a transient run, not by
* .dc: under the kit's HSPICE compatibility mode ngspice's .dc took about
* 55 s a run here. The ramp runs from 0 V up to +vdd/2, down to -vdd/2 and
* back to 0 V in 2 ramp_t, so that every voltage is passed rising and
* falling; benches/vdta_dc.tcl checks that the two agree. One ramp drives P
* or Z through a controlled source whose gain the control script sets to 1
* for the input being swept and 0 for the other.
.param ramp_t=10m
* currents to 1e-4 of their value: the residue at the high-V_BS end is a few
* tenths of a uA on about 100 uA of x+
.options reltol=1e-4
.csparam ramp_t={ramp_t}
vramp ramp 0 pwl(0 0 {ramp_t/2} {vdd/2} {3*ramp_t/2} {-vdd/2} {2*ramp_t} 0)

* Each output reaches its node through an ammeter (the current the VDTA
* sources at that pin) and two resistors: a hold resistor to ground, low for
* the sweeps, and a loop resistor to its node of the direct-mode loop, low
* for the AC run. The control script swaps them.
ep pd 0 ramp 0 0
rhp pd p 1m
rlp p in 1T
vn n 0 0
vzc zc zcm 0
rhzc zcm 0 1m
rlzc zcm in 1T
vxp xp xpm 0
rhxp xpm 0 1m
rlxp xpm in 1T
vxa xa xam 0
rhxa xam 0 1m
rlxa xam z 1T
* Z is driven in every run, by the ramp or by vz; the z output is the Z pin
* itself, and C1 loads it
ez z zac ramp 0 0
vz zac 0 dc 0 ac 0
vzo zo z 0
c1 z 0 {stim_c1}
* copy B is held at ground throughout
vxb xb 0 0
xdut p n zo zc xp xa xb vbf vbs vbm 0 vdd vss vdta

.control
* v_z,peak of the stimulus on m C1; the ramp's step is about 5 mV at 1.8 V
let w = 2 * 3.141592653589793 * stim_f
let vzpeak = stim_i / (w * m * stim_c1)
let tstop = 2 * ramp_t
let tstep = ramp_t / 360
* vectors made before the first analysis stay in the constants plot, which
* every later plot reads; the end counter is kept there
let ends = 0

* first cell at rest, V_BF = V_BF0: P swept with N at ground
alter ep gain = 1
tran $&tstep $&tstop 0 $&tstep
let vin = v(pd)
let zc = i(vzc)
let zz = i(vzo)
let shift = v(vbf) - v(vbf0)
wrdata p_rest.dat vin zc zz shift
alter ep gain = 0

while ends < 2
  * second cell: Z swept with every output held at ground
  alter ez gain = 1
  tran $&tstep $&tstop 0 $&tstep
  let vzs = v(z)
  let xp = i(vxp)
  let xa = i(vxa)
  let xb = i(vxb)
  if ends = 0
    wrdata z_low.dat vzs xp xa xb
  else
    wrdata z_high.dat vzs xp xa xb
  end
  alter ez gain = 0

  * the V_C2 swing of the loop, from copy B at -v_z,peak and +v_z,peak
  dc vz -$&vzpeak $&vzpeak $&vzpeak
  let swing = vecmax(abs(i(vxb))) / (w * stim_c2)

  * first cell at V_BF0 plus the V_C2 swing of this end, its lowest g_mF
  alter vshift dc = $&swing
  alter ep gain = 1
  tran $&tstep $&tstop 0 $&tstep
  let vin = v(pd)
  let zc = i(vzc)
  let zz = i(vzo)
  let shift = v(vbf) - v(vbf0)
  if ends = 0
    wrdata p_low.dat vin zc zz shift
  else
    wrdata p_high.dat vin zc zz shift
  end
  alter ep gain = 0
  alter vshift dc = 0

  * Z node in the direct-mode loop: P, zc and x+ on IN, z and copy A on Z
  alter rhp = 1T
  alter rlp = 1m
  alter rhzc = 1T
  alter rlzc = 1m
  alter rhxp = 1T
  alter rlxp = 1m
  alter rhxa = 1T
  alter rlxa = 1m
  alter vz acmag = 1
  ac lin 1 $&stim_f $&stim_f
  let g_z = real(-i(vz))
  let b_z = imag(-i(vz))
  if ends = 0
    wrdata ac_low.dat g_z b_z
  else
    wrdata ac_high.dat g_z b_z
  end
  alter vz acmag = 0
  alter rhp = 1m
  alter rlp = 1T
  alter rhzc = 1m
  alter rlzc = 1T
  alter rhxp = 1m
  alter rlxp = 1T
  alter rhxa = 1m
  alter rlxa = 1T

  alter ireps dc = $&ibs_high
  setplot const
  let ends = ends + 1
end
.endc
.end
