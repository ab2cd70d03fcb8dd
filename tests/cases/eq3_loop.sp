* eq3_loop: the direct-mode loop around an ideal Eq. 3 VDTA with the fitted constants
* The test writes constants.spice into the run folder: kf (S/V), vtpf, rail
* and vbf0 (V), gms (S), m, k, beta_f, beta_s, beta_b, im (A), freq (Hz),
* c1 and c2 (F).
.include constants.spice
.param period={1 / freq}
.param release={0.25 * period}
.param stop={release + 5 * period}

* input current, a cosine from t = 0
iin 0 in sin(0 {im} {freq} 0 0 90)

* zc and x+ on IN, g_mF from Eq. 4 at the voltage on C2
bzc in 0 i = {kf} * ({rail} - v(c2) - {vtpf}) * v(in)
bxp 0 in i = {gms} * v(z)

* z and copy A on Z, with C1
bz 0 z i = {beta_f / m} * {kf} * ({rail} - v(c2) - {vtpf}) * v(in)
ba z 0 i = {beta_s / m} * {gms} * v(z)
c1 z 0 {c1}

* copy B on C2, held at V_BF0 until the first peak of q
bb c2 0 i = {k * beta_b} * {gms} * v(z)
c2 c2 0 {c2}
vbf0 vbf0 0 {vbf0}
vreset reset 0 pwl(0 1 {release} 1 {release + 1p} 0)
sreset c2 vbf0 reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=1m roff=1e18
.ic v(z)=0 v(c2)={vbf0}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.csparam tstep={period / 2000}
.csparam stop={stop}
.csparam turn1={release + 4 * period}
.csparam turn2={release + 4.5 * period}
.csparam qpeak={im / (2 * 3.14159265358979 * freq)}

.control
tran $&tstep $&stop 0 $&tstep
* turn points of q in the fifth period after release, where sigma is 0
meas tran vturn1 find v(in) at = $&turn1
meas tran vturn2 find v(in) at = $&turn2
meas tran vc2turn find v(c2) at = $&turn1
let cminv1 = vturn1 / qpeak
let cminv2 = -vturn2 / qpeak
echo cminv $&cminv1 $&cminv2 $&vc2turn
.endc
.end
