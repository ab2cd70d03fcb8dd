# Emulator device sizes

# Hand-written. These are the devices of the memcap top around the VDTA,
# whose own sizes stand in design/memcap/sizes.tcl. Every device is the
# low-Vt flavour, given as finger width and length in um and the count of
# fingers; a device with series N is N fingers in series, which makes a
# long, weak current source from the common bias.

# bias from IBIAS and the V_BS current: the IBIAS diode is VBM, a copy of it
# feeds the NMOS bias diode VBN, and an NMOS copy of VBN feeds the wide PMOS
# diode VBP of the PMOS tails
dict set emulator device bias_diode   {model pfet w 0.5 l 1.0 fingers 1}
dict set emulator device vbs_diode    {model pfet w 0.5 l 1.0 fingers 1}
dict set emulator device bias_copy    {model pfet w 0.5 l 1.0 fingers 1}
dict set emulator device bias_sink    {model nfet w 0.5 l 1.0 fingers 1}
dict set emulator device pbias_sink   {model nfet w 0.5 l 1.0 fingers 1}
dict set emulator device pbias_diode  {model pfet w 4.0 l 1.0 fingers 1}

# V_BF0 buffer, a unity-gain OTA on VBM that drives the RESET tie. Its
# inputs are PMOS with a tail from VDD: VBM is a PMOS diode below VDD, so
# their tail keeps its headroom where VBM falls towards VSS (-0.15 V at ss,
# -40 C, 1.62 V), which starves an NMOS tail below an NMOS pair. Its tail
# of 8 fingers (14 uA) is more than the tie draws with C2 at either rail,
# (V_BF0 + vdd/2)/R_tie = 13.7 uA at 1.98 V, and its output resistance is
# small beside the tie's, so that the tie's pole stays near 1/(2 pi R_tie C2).
# Tails of 3, 4 and 6 fingers lowered the servo's phase margin in one tt
# mismatch sample below the servo_margin_mismatch row (Emulator in direct
# mode, section Supply budget)
dict set emulator device buffer_pair  {model pfet w 4.0 l 1.0 fingers 2}
dict set emulator device buffer_load  {model nfet w 1.0 l 2.0 fingers 1}
dict set emulator device buffer_tail  {model pfet w 4.0 l 1.0 fingers 8}

# RESET inverter and the transmission gates of the tie and of the fast
# integrator's output
dict set emulator device invert_p     {model pfet w 0.42 l 0.35 fingers 1}
dict set emulator device invert_n     {model nfet w 0.42 l 0.15 fingers 1}
dict set emulator device switch_p     {model pfet w 0.42 l 0.35 fingers 1}
dict set emulator device switch_n     {model nfet w 0.42 l 0.15 fingers 1}

# Z servo: the fast integrator runs only while RESET is asserted, the
# proportional stage always; both compare V_C2 with the buffered V_BF0, and
# both have PMOS inputs with tails from VDD, as the buffer has, so that they
# keep working where C2 falls towards VSS. The integrator's pair runs in
# weak inversion on a small tail, which keeps its g_m low and still slews
# the held state within the RESET hold. The proportional stage closes a
# loop from C2 to Z beside the VDTA's own: C2 is the first cell's tail
# gate, and the current that the VDTA then drives into Z changes sign
# between mismatch samples, while copy B and the tie turn a rise of V_Z
# into a larger fall of V_C2. Its g_m keeps the sum of the two paths of
# one sign (Emulator in direct mode, section RESET and the Z servo); four
# pair fingers a side on a three-finger tail give that g_m from about half
# the tail current that one finger a side needs
dict set emulator device fast_pair    {model pfet w 2.0 l 2.0 fingers 1}
dict set emulator device fast_load    {model nfet w 0.42 l 8.0 fingers 1}
dict set emulator device fast_tail    {model pfet w 1.0 l 4.0 fingers 2}
dict set emulator device fast_enable  {model pfet w 0.42 l 0.35 fingers 1}
dict set emulator device slow_pair    {model pfet w 4.0 l 1.0 fingers 4}
dict set emulator device slow_load    {model nfet w 1.0 l 2.0 fingers 1}
dict set emulator device slow_tail    {model pfet w 4.0 l 1.0 fingers 3}

# integrator state: NMOS gate capacitors to VSS and PMOS gate capacitors to
# VDD in equal parts, so that a power-up starts it near mid-rail, its clamp
# to VBM either way, and the output stage whose tail current bounds the
# correction into Z; the output stage has PMOS inputs with a tail from VDD,
# as the buffer has
dict set emulator device hold_cap     {model nfet w 10.0 l 10.0 fingers 6}
dict set emulator device hold_cap_p   {model pfet w 10.0 l 10.0 fingers 6}
dict set emulator device clamp        {model nfet w 0.42 l 1.0 fingers 1}
dict set emulator device output_pair  {model pfet w 2.0 l 0.5 fingers 4}
dict set emulator device output_load  {model nfet w 2.0 l 1.0 fingers 2}
dict set emulator device output_tail  {model pfet w 4.0 l 1.0 fingers 28}

# C1 and C2, each made of equal cap_mim_m3_1 units, and the RESET tie, an
# xhigh_po resistor of 0.35 um width
dict set emulator c1 {w 24.9 l 24.9 units 4}
dict set emulator c2 {w 24.9 l 24.9 units 4}
dict set emulator tie {l 10.0}
