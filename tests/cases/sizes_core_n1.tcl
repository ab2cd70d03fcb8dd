# VDTA device sizes, first cell with one core NMOS finger
# Test input of the size step's evaluate mode. Only the first cell's core_n count differs from design/memcap/sizes.tcl.

# Every class is the low-Vt flavour. At the 3 uA tail finger current a regular
# pfet_01v8 follower finger needs 1173 mV of source-gate voltage at ss, -40 C,
# 1.62 V and at least 816 mV at every corner and temperature at 1.62 V, past
# the 0.81 V half rail its 0 V gate allows (vsg_regular_mv from signoff sim
# signoff/memcap.toml vdta_op --corner ss,sf,tt,fs,ff --at temp=-40,27,125
# --at vdd=1.62).

# finger width and length of each device class, in um
dict set sizes class bias_p   {model pfet w 0.5 l 1.0}
dict set sizes class bias_n   {model nfet w 0.5 l 1.0}
dict set sizes class sink_n   {model nfet w 2.0 l 0.5}
dict set sizes class ref_n    {model nfet w 0.5 l 4.0}
dict set sizes class follow_p {model pfet w 1.0 l 0.35}
dict set sizes class follow_n {model nfet w 1.0 l 0.15}
dict set sizes class core_p   {model pfet w 2.0 l 0.35}
dict set sizes class core_n   {model nfet w 2.0 l 0.15}
dict set sizes class mirror_p {model pfet w 1.0 l 0.35}
dict set sizes class mirror_n {model nfet w 1.0 l 0.3}

# fingers in one half of an AG cell; each cell is two mirrored halves
#   tail      follower bias, the M9 of the reference, per side
#   vc        PMOS on the mirror bias feeding the FVF reference diode
#   mref      PMOS on the mirror bias feeding the mirrors' NMOS bias diode,
#             and that diode
#   bias_n    NMOS follower bias (class sink_n), per side, on the gate
#             VBN that the cell's replica sets
#   refdiode  FVF reference diode
dict set sizes half f {tail 2 vc 1 mref 1 bias_n 2 refdiode 1
                       follow_p 2 follow_n 1 core_p 4 core_n 1}
dict set sizes half s {tail 2 vc 1 mref 1 bias_n 2 refdiode 1
                       follow_p 2 follow_n 1 core_p 4 core_n 2}

# bias replica of each cell, one side of one half at rest: REF fingers on the
# tail gate feed VBN, and SENSE fingers copy the replica's FVF diode out of it
dict set sizes replica f {feed 2 target 3 sense 1}
dict set sizes replica s {feed 2 target 2 sense 1}

# fingers of each mirror of a cell: diode, FVF follower and its bias, the
# inverted branch, and the copies. Every output has this many fingers on its
# own side's mirror and as many inverted ones on the other side's.
#   fvf     PMOS bias of the FVF follower (class bias_p)
#   sink    NMOS that returns the FVF bias current (class bias_n)
#   invert  PMOS copy of D into the NMOS diode U, and NMOS copy of the FVF
#           node into the PMOS diode W, each that diode's fingers too
#   full    zc and x+
#   scaled  z and copy A, full/m
#   state   copy B, k times full
dict set sizes mirror f {diode 4 follower 1 fvf 1 sink 1 invert 1 full 6 scaled 2}
dict set sizes mirror s {diode 4 follower 1 fvf 1 sink 1 invert 2 full 6 scaled 2 state 1}
