* vdta_dc_sweep: DC transfer of the VDTA outputs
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
.csparam m={scale_m}
.csparam k={scale_k}
.options itl2=400

* every output held at ground
vp p 0 0
vn n 0 0
vz z 0 dc 0 ac 1
vzc zc 0 0
vxp xp 0 0
vxa xa 0 0
vxb xb 0 0
xdut p n z zc xp xa xb vbf vbs vbm 0 vdd vss vdta

.control
* v_z,peak of 200 uA at 10 MHz on m C1, and a wider span of 0.4 V
let vzpeak = 200e-6 / (2 * 3.141592653589793 * 10e6 * m * 5e-12)
let span = 0.4
let ends = 0

* second cell at both ends of the V_BS range, then the first cell
while ends < 2
  dc vz -0.9 0.9 0.005
  let xp = i(vxp) * 1e6
  let xa = i(vxa) * 1e6
  let xb = i(vxb) * 1e6
  let r = xp / m + xa
  meas dc r0 find r at=0
  let dr = abs(r - r0)
  meas dc residue_ua max dr from=-$&vzpeak to=$&vzpeak
  meas dc residue_wide_ua max dr from=-$&span to=$&span
  meas dc xp_hi find xp at=$&vzpeak
  meas dc xp_lo find xp at=-$&vzpeak
  meas dc xa_hi find xa at=$&vzpeak
  meas dc xa_lo find xa at=-$&vzpeak
  meas dc xb_hi find xb at=$&vzpeak
  meas dc xb_lo find xb at=-$&vzpeak
  meas dc xp_source max xp
  meas dc xp_sink min xp
  let residue_pct = 100 * residue_ua / (max(abs(xp_hi), abs(xp_lo)) / m)
  let track_a_pct = 100 * ((xa_hi - xa_lo) / (-(xp_hi - xp_lo) / m) - 1)
  let track_b_pct = 100 * ((xb_hi - xb_lo) / (-k * (xp_hi - xp_lo)) - 1)
  if ends = 0
    let r0_low_ua = r0
    let residue_low_ua = residue_ua
    let residue_wide_low_ua = residue_wide_ua
    let residue_low_pct = residue_pct
    let track_a_low_pct = track_a_pct
    let track_b_low_pct = track_b_pct
    let xp_source_low_ua = xp_source
    let xp_sink_low_ua = xp_sink
    print r0_low_ua residue_low_ua residue_wide_low_ua residue_low_pct track_a_low_pct track_b_low_pct xp_source_low_ua xp_sink_low_ua
    * copy A against x+/m at 10 MHz, magnitude of the complex error
    ac lin 1 10meg 10meg
    let track_a_10mhz_low_pct = 100 * mag(1 + m * i(vxa) / i(vxp))
    print track_a_10mhz_low_pct
  else
    let r0_high_ua = r0
    let residue_high_ua = residue_ua
    let residue_wide_high_ua = residue_wide_ua
    let residue_high_pct = residue_pct
    let track_a_high_pct = track_a_pct
    let track_b_high_pct = track_b_pct
    let xp_source_high_ua = xp_source
    let xp_sink_high_ua = xp_sink
    print r0_high_ua residue_high_ua residue_wide_high_ua residue_high_pct track_a_high_pct track_b_high_pct xp_source_high_ua xp_sink_high_ua
    * copy A against x+/m at 10 MHz, magnitude of the complex error
    ac lin 1 10meg 10meg
    let track_a_10mhz_high_pct = 100 * mag(1 + m * i(vxa) / i(vxp))
    print track_a_10mhz_high_pct
  end
  alter ireps dc = $&ibs_high
  let ends = ends + 1
end

* first cell over v_in = +-0.3 V, input on P with N at ground
dc vp -0.9 0.9 0.005
let zc = i(vzc) * 1e6
let zz = i(vz) * 1e6
let rz = zc / m + zz
meas dc rz0 find rz at=0
let drz = abs(rz - rz0)
meas dc zresidue_ua max drz from=-0.3 to=0.3
meas dc zc_hi find zc at=0.3
meas dc zc_lo find zc at=-0.3
meas dc z_hi find zz at=0.3
meas dc z_lo find zz at=-0.3
meas dc zc_source max zc
meas dc zc_sink min zc
let track_z_pct = 100 * ((z_hi - z_lo) / (-(zc_hi - zc_lo) / m) - 1)
let rz0_ua = rz0
let zc_source_ua = zc_source
let zc_sink_ua = zc_sink
print rz0_ua zresidue_ua track_z_pct zc_source_ua zc_sink_ua
.endc
.end
