* vdta_input_range: input range of each AG cell, where a P-side tail or sink finger leaves saturation
.include design/memcap/bias.spice

* split the supplies about ground
vdd vdd 0 {vdd/2}
vss vss 0 {-vdd/2}

* set the tail and mirror gates from replica fingers on the references
xrepf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepf vbf vss {ibf}
xreps vbs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
ireps vbs vss {ibs_low}
xrepm vbm vbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w={rep_w} l={rep_l}
irepm vbm vss {ibm}
.options itl2=400

* hold every input and output at ground
vp p 0 0
vn n 0 0
vz z 0 0
vzc zc 0 0
vxp xp 0 0
vxa xa 0 0
vxb xb 0 0
xdut p n z zc xp xa xb vbf vbs vbm 0 vdd vss vdta

.control
* keep V_DS and V_DSAT of the P-side tails and sinks of both cells
save @m.xdut.xf1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xf1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xf1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xf1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xf2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xf2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xf2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xf2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xf1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xf1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xf1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xf1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xf2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xf2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xf2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xf2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xs1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xs1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xs2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xs2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xs2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xs1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xs1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xs2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xs2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xs2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* index the 121 sweep points, v = 0 at 60
let step = 0.005
let rest = 60
let last = 120

* Take the least V_DS - V_DSAT over the fingers at every point. The pfet
* vectors are read as magnitudes, and min(a, b) is written out because
* ngspice has no element-wise minimum.
define margin(drain, saturation) abs(drain) - abs(saturation)
define least(first, second) (first + second - abs(first - second)) / 2

let cell = 0
while cell < 2
  * sweep the first cell on P with N at ground, then the second on Z
  if cell = 0
    echo "vdta_input_range: first cell, P from -0.3 to 0.3 V"
    dc vp -0.3 0.3 0.005
    let tail = least(least(margin(@m.xdut.xf1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xf1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xdut.xf1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xf1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])), least(margin(@m.xdut.xf2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xf2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xdut.xf2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xf2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let sink = least(least(margin(@m.xdut.xf1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xf1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]), margin(@m.xdut.xf1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xf1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat])), least(margin(@m.xdut.xf2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xf2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]), margin(@m.xdut.xf2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xf2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  else
    echo "vdta_input_range: second cell, Z from -0.3 to 0.3 V"
    dc vz -0.3 0.3 0.005
    let tail = least(least(margin(@m.xdut.xs1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xs1.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xdut.xs1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xs1.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])), least(margin(@m.xdut.xs2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xs2.xtailp_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xdut.xs2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xdut.xs2.xtailp_2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
    let sink = least(least(margin(@m.xdut.xs1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xs1.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]), margin(@m.xdut.xs1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xs1.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat])), least(margin(@m.xdut.xs2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xs2.xbnp_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]), margin(@m.xdut.xs2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xdut.xs2.xbnp_2.msky130_fd_pr__nfet_01v8_lvt[vdsat])))
  end
  let headroom = least(tail, sink)

  * Find the first point out of saturation on each side of rest. A finger
  * already in triode at rest leaves the cell no range, so both sides are 0
  * and triode_rest_mv holds its depth below V_DSAT.
  let triode_rest_mv = 0
  let range_pos = 0
  let range_neg = 0
  if headroom[rest] < 0
    let triode_rest_mv = -headroom[rest] * 1e3
  else
    let range_pos = (last - rest) * step
    let index = rest + 1
    while index <= last
      if headroom[index] < 0
        let range_pos = (index - rest - 1) * step
        break
      end
      let index = index + 1
    end
    let range_neg = rest * step
    let index = rest - 1
    while index >= 0
      if headroom[index] < 0
        let range_neg = (rest - index - 1) * step
        break
      end
      let index = index - 1
    end
  end
  let narrower = least(range_pos, range_neg)

  * print the cell's figures
  if cell = 0
    let range_f_v_pos = range_pos
    let range_f_v_neg = range_neg
    let range_f_v = narrower
    let triode_f_rest_mv = triode_rest_mv
    print range_f_v_pos range_f_v_neg range_f_v triode_f_rest_mv
  else
    let range_s_v_pos = range_pos
    let range_s_v_neg = range_neg
    let range_s_v = narrower
    let triode_s_rest_mv = triode_rest_mv
    print range_s_v_pos range_s_v_neg range_s_v triode_s_rest_mv
  end
  let cell = cell + 1
end
.endc
.end
