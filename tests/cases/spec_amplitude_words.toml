# Design inputs with the stimulus amplitude given in words

[stimulus]
c1_pf = 5.0
c2_pf = 5.0
amplitude_ua = "two hundred"
frequency_mhz = 10.0

[bias]
# Current of one tail finger of class bias_p in the sizes file. The benches
# feed it into a diode-connected finger of the same class to make the gate
# voltage, so the tail currents follow the reference at every corner.
vbf0_finger_ua = 1.75
# V_BS range, as the same finger current at its two ends: low V_BS (most tail
# current, highest g_mS) first, then high V_BS.
vbs_finger_ua = [3.0, 0.5]

[mirror]
# m and k follow from the finger counts in design/memcap/sizes.tcl; they are
# repeated here so that a change to either shows up as a disagreement.
m = 3
k = 0.08333
