* vdta_loop: the VDTA in the direct-mode loop with ideal C1, C2, RESET switch and Z servo
.include design/memcap/bias.spice
* stimulus and servo clamp from the design inputs, through the bias file
.param im={stim_i} freq={stim_f} c1={stim_c1} c2={stim_c2} acquire=50
.param period={1 / freq}
.param release={(acquire + 0.25) * period}
.param stop={release + 5 * period}

* servo gains: proportional (A of Z current per A of copy B current),
* integral zero (rad/s), and the clamp of the held correction (uA)
.param kp_acquire=0.2 kp_hold=0.02 wi_acquire=2.5e6 wi_hold=2.5e5 clamp={servo_clamp_ua}

* split supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* V_BF0, V_BS and the mirror bias from replica fingers fed by the references
xrepf vbf0 vbf0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf0 vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}

* input current, a cosine from t = 0, so that q is zero-mean
iin 0 in sin(0 {im} {freq} 0 0 90)

* direct mode: p, zc and x+ on IN; z, copy A and C1 on Z; copy B on C2
xdut in 0 z in in z xb c2 vbs vbm 0 vdd vss vdta
vsense xb c2 0
c1 z 0 {c1}
c2 c2 0 {c2}

* RESET ties C2 to a buffered V_BF0 until a peak of q
ebuffer vbf0b 0 vbf0 0 1
vreset reset 0 pwl(0 1 {release} 1 {release + 0.1n} 0)
sreset c2 vbf0b reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* servo: copy B current averaged over one period as the error (1 V per uA),
* which leaves no 10 MHz ripple in the correction. The charge of copy B runs
* through a matched line one period long, and the error is the charge that
* arrived within the last period. A proportional path and a clamped
* integrator both inject into Z, and their gains drop at release.
bcharge 0 charge i={1e12 * i(vsense)}
ccharge charge 0 1
ebuffer_charge charge_out 0 charge 0 1
rline_in charge_out line_in 1k
tline line_in 0 line_out 0 z0=1k td={period}
rline_out line_out 0 1k
berror error 0 v={(v(charge) - 2 * v(line_out)) / (1e6 * period)}
bheld 0 held i={(wi_hold * kp_hold + (wi_acquire * kp_acquire - wi_hold * kp_hold) * v(reset)) * v(error)
+ * ((v(held) > clamp && v(error) > 0) || (v(held) < -clamp && v(error) < 0) ? 0 : 1)}
cheld held 0 1
bservo 0 z i={1e-6 * ((kp_hold + (kp_acquire - kp_hold) * v(reset)) * v(error) + v(held))}
.ic v(z)=0 v(held)=0 v(charge)=0

.csparam period={period}
.csparam release={release}
.csparam stop={stop}
.csparam ibs_high={ibs_high}
.csparam ibs_low={ibs_low}
.csparam ibf={ibf}
.csparam ibm={ibm}
.csparam vdd={vdd}

.control
* figures over the five periods after release, the fifth in particular
let t4 = release + 3 * period
let t5 = release + 4 * period
let q1 = t5 + 0.25 * period
let q2 = t5 + 0.75 * period
let ends = 0
let ibs = ibs_low
while ends < 2
  tran 0.2n $&stop 0 0.5n
  let dev = abs(v(c2) - v(vbf0))
  meas tran vc2_dev max dev from=$&release to=$&stop
  let vin_abs = abs(v(in))
  meas tran vin_peak max vin_abs from=$&release to=$&stop
  meas tran vin_peak5 max vin_abs from=$&t5 to=$&stop
  meas tran vin_q1 find vin_abs at=$&q1
  meas tran vin_q2 find vin_abs at=$&q2
  let vz_abs = abs(v(z))
  meas tran vz_peak max vz_abs from=$&t5 to=$&stop
  meas tran vc2_mean4 avg v(c2) from=$&t4 to=$&t5
  meas tran vc2_mean5 avg v(c2) from=$&t5 to=$&stop
  meas tran idd_mean avg i(vdd) from=$&t5 to=$&stop
  meas tran copyb_mean avg i(vsense) from=$&t5 to=$&stop
  meas tran held_end find v(held) at=$&stop
  let supply = -idd_mean * 1e3 - (ibf + ibm + ibs) * 1e3
  let pinch = 100 * max(vin_q1, vin_q2) / vin_peak5
  let change = (vc2_mean5 - vc2_mean4) * 1e3
  if ends = 0
    let vc2_dev_low_mv = vc2_dev * 1e3
    let vin_peak_low_v = vin_peak
    let vz_peak_low_v = vz_peak
    let supply_low_ma = supply
    let pinch_low_pct = pinch
    let vc2_change_low_mv = change
    let copyb_mean_low_na = copyb_mean * 1e9
    let servo_low_ua = held_end
    print vc2_dev_low_mv vin_peak_low_v vz_peak_low_v supply_low_ma pinch_low_pct vc2_change_low_mv copyb_mean_low_na servo_low_ua
  else
    let vc2_dev_high_mv = vc2_dev * 1e3
    let vin_peak_high_v = vin_peak
    let vz_peak_high_v = vz_peak
    let supply_high_ma = supply
    let pinch_high_pct = pinch
    let vc2_change_high_mv = change
    let copyb_mean_high_na = copyb_mean * 1e9
    let servo_high_ua = held_end
    print vc2_dev_high_mv vin_peak_high_v vz_peak_high_v supply_high_ma pinch_high_pct vc2_change_high_mv copyb_mean_high_na servo_high_ua
  end
  alter ireps dc = $&ibs_high
  let ibs = ibs_high
  let ends = ends + 1
end
.endc
.end
