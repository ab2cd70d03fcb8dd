# Design inputs of the memcapacitor emulator for tests of the size step
# The same as spec/memcap.toml but for the [size] targets, which the landed
# sizes meet at tt, one candidate in the search, no hot points, and a
# 60 uA stimulus, whose v_z,peak of 64 mV the landed second cell spans.

[stimulus]
c1_pf = 5.0
c2_pf = 5.0
amplitude_ua = 60.0
frequency_mhz = 10.0

[bias]
# Current of one tail finger of class bias_p in the sizes file. The benches
# feed it into a diode-connected finger of the same class to make the gate
# voltage, so the tail currents follow the reference at every corner.
vbf0_finger_ua = 1.75
# V_BS range, as the same finger current at its two ends: low V_BS (most tail
# current, highest g_mS) first, then high V_BS.
vbs_finger_ua = [3.0, 0.5]
# Current of one bias_p finger of the mirrors' own bias (FVF bias, sink and
# follower gate), fed into a diode-connected finger of the same class. It
# does not follow V_BS or V_BF.
mirror_finger_ua = 1.75

[mirror]
# m and k follow from the finger counts in design/memcap/sizes.tcl; they are
# repeated here so that a change to either shows up as a disagreement.
m = 3
k = 0.16667

[servo]
# Clamp of the Z servo's integrator, as a current into Z either way. The loop
# test case uses it, and the project row for the rest current at Z holds
# that current within half of it.
clamp_ua = 50

[fit]
# V_BF is swept this far either side of V_BF0, which covers the V_C2 swing
# of the loop, and V_BS between its two ends; every g_m is taken at this
# frequency
vbf_swing_v = 0.15
vbf_points = 7
vbs_points = 7
frequency_khz = 100
# v_z steps either side of 0 V for the second cell's input range
vz_step_v = 0.025
vz_steps = 16

[predict]
# steps of the integration in each period, and the periods after release;
# the figures are taken over the last of them
steps_per_period = 400
periods = 5

[units]
# The unit characterisation runs at the corners of the limits and at these
# hot supply points, where the rest current is largest.
hot_processes = []
hot_temp = 125
hot_vdd = 1.98
# candidate lengths of the core classes besides the lengths of the sizes
core_n_lengths_um = [0.15, 0.3]
core_p_lengths_um = [0.35, 0.7]
# drain and body voltages of the single fingers, and the densities that
# the table holds; the body voltage is swept only for the followers, the
# core and the mirrors' FVF follower, whose sources sit off their bodies in
# the VDTA
vds_v = [0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2]
vsb_v = [0, 0.5, 1.0]
density_ua_per_um = [0.1, 0.25, 0.6, 1.5, 4, 10, 25, 60]
# core pairs: the fixed V_DS of both devices, and the total gate drive
# V_GS + V_SG stepped from the lowest to the highest
pair_vds_v = 0.4
pair_drive_v = [0.5, 1.7, 0.05]

[size]
# The loop that the sizes serve: I_x,peak, and the output ratios m and k.
ix_peak_ua = 100.0
m = 3
k = 0.16667
# Targets, each judged at the worst point where it applies: g_m, span,
# capacity, input range and headroom at the corners of the limits, rest
# currents at the hot supply points (low-V_BS end), the mirror pole at ss.
# g_mF at V_BF0 and at the lowest point of the V_C2 swing (mS, least)
gmf0_ms = 0.5
gmf_min_ms = 0.3
# g_mS at the low-V_BS end (least, I_x,peak over v_z,peak) and at the high
# end (most, so that the ratio stays near 2.2 for the tuning row)
gms_low_ms = 0.5
gms_high_ms = 0.4
# linear current capacity, g_m times span (uA, least): the peak of zc,
# sqrt(I_m^2 + I_x,peak^2), and I_x,peak
capacity_f_ua = 20
capacity_s_ua = 20
# input range over which tails and sinks stay in saturation (V, least):
# v_in,peak at g_mF,min, and v_z,peak
range_f_v = 0.05
range_s_v = 0.005
# core headroom V_DS - V_DSAT (mV, least)
headroom_mv = 20
# rest current at the hot points (uA, most): zc and x+ at their share of
# the budget table, and the VDTA
rest_zc_ua = 1000
rest_xp_ua = 1000
rest_vdta_ua = 2000
# pole of each mirror's diode node at ss (MHz, least)
pole_mhz = 10
# finger counts that the search tries in each half cell, and the most
# candidates it judges for each cell
tail_fingers = [2]
follow_n_fingers = [1]
sink_fingers = [2]
core_n_fingers = [2]
core_p_fingers = [4]
core_n_l_um = [0.15]
core_p_l_um = [0.35]
candidates = 1
