VDTA core
=========

The VDTA is the active part of the memcapacitor emulator of "Electronically
Adjustable Grounded Memcapacitor Emulator Based on Single Active Component
with Variable Switching Mechanism" (the reference paper, Section 2). It is
made of two class-AB Arbel–Goldminz cells. The first cell takes the input on
P against N and drives z and zc with g_mF. The second cell takes Z against
GND and drives x+, copy A and copy B with g_mS. Each cell is controlled by
the gate of its PMOS tails: VBF for the first cell and VBS for the second.
The mirrors that form the outputs take their own bias from VBM, which
follows neither control.
Every device is the PDK's low-Vt flavour (nfet_01v8_lvt and pfet_01v8_lvt),
which departs from the specification (see Device flavour below).

Circuit
-------

Each input drives a PMOS and an NMOS source follower, biased by a PMOS tail
and an NMOS sink. The follower outputs drive the gates of an NMOS and a PMOS
core transistor whose sources meet at the common node X of both sides, so
the cell is class AB: the current of either core transistor can grow well
past its quiescent value. The core NMOS drains into a PMOS diode, and the
core PMOS drains into a flipped voltage follower (FVF) that holds its input
about 0.2 V above VSS. Each side of a cell has its own mirror cell with the
PMOS diode D and the FVF sensor, whose gate node is Y.

The tails set the currents of the AG cell. A replica finger in the
testbench, fed with a reference current, makes VBF or VBS, so the tail
currents follow the reference at every corner. The FVF bias, the sink that
returns it, and the FVF reference of every mirror hang on VBM instead, made
the same way from a fixed reference. The size step will make VBM from
IBIAS. With the mirrors off the tail bias, g_mS follows V_BS more closely
(see Results).

Output pairs
~~~~~~~~~~~~

The emulator loop cancels two pairs of outputs: x+ against copy A at Z,
and zc against z through the input node. Each pair must therefore stay
complementary over the whole signal swing, not only in small signal. Every
output is made of half direct copies from its own side's mirror and half
inverted copies from the other side's mirror, so it carries half the
difference of the two sides' push-pull currents:

.. list-table::
   :header-rows: 1

   * - Output
     - Direct copies (gates D and Y)
     - Inverted copies (gates W and U)
   * - z, of the first cell
     - P side, 2 + 2 fingers
     - N side, 2 + 2 fingers
   * - zc
     - N side, 6 + 6 fingers
     - P side, 6 + 6 fingers
   * - x+, of the second cell
     - P side, 6 + 6 fingers
     - N side, 6 + 6 fingers
   * - copy A
     - N side, 2 + 2 fingers
     - P side, 2 + 2 fingers
   * - copy B
     - N side, 1 + 1 finger
     - P side, 1 + 1 finger

The inverted branch of a mirror copies D into the NMOS diode U and Y into
the PMOS diode W. NMOS copies on U then sink the D current, and PMOS copies
on W source the FVF current, so both outputs of a pair are made of the same
four currents through the same kinds of copy. The copies count one mirror
finger each, so m = 3 (z against zc, copy A against x+) and k = 1/6 (copy B
against x+). The inverted branch runs at a quarter of the diode current in
the first cell (one feed finger against four diode fingers) and at half in
the second cell (two fingers), because the second cell's bandwidth at the
high-V_BS end needs the faster U and W nodes (see Arrangements tried).

.. list-table:: Ports of ``vdta``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - P, N
     - in
     - first-cell inputs
   * - Z
     - inout
     - z output (g_mF/m) and second-cell input
   * - ZC
     - out
     - zc output (g_mF)
   * - XP
     - out
     - x+ output (g_mS)
   * - XA
     - out
     - copy A of x- (g_mS/m)
   * - XB
     - out
     - copy B of x- (k g_mS)
   * - VBF, VBS
     - in
     - tail gates of the first and second cell
   * - VBM
     - in
     - bias gate of every mirror
   * - GND
     - in
     - reference input of the second cell, 0 V
   * - VDD, VSS
     - supply
     - +vdd/2 and -vdd/2

Sizes and layout
----------------

The sizes are in ``design/memcap/sizes.tcl``. ``bin/mobcap-sizer write``
turns them into the schematics ``netlist/ag_half.spice``,
``netlist/mirror.spice`` and ``netlist/vdta.spice``, and
``layout/vdta.tcl`` turns them into the layout. Each AG cell is two
instances of its half cell, the second one mirrored about the axis. The
half cell holds half the fingers of every device of both sides, so every
pair is common-centroid, and each row begins with a dummy that LVS drops.
The four mirror cells stand beside the AG cells in one row, and a metal4
channel above the row joins the leaf cells.

The schematics carry one device line for each drawn finger, at the finger's
width, and no m= or mult=. The kit's models shift the threshold with each
device's width, so a lumped device of twelve fingers draws another current
than the twelve fingers the layout holds. With one line a finger, the
schematic VDTA draws 617.9 µA at the low-V_BS end and 354.4 µA at the high
end at tt, 27 °C, 1.8 V, the same as the extracted VDTA
(``signoff sim signoff/memcap.toml vdta_op --corner tt --at temp=27 --at
vdd=1.8``, with and without ``--schematic``). The VDTA holds 280 devices,
which LVS matches with 13 ports, and takes 6575 µm².

Device flavour
--------------

The specification names nfet_01v8 and pfet_01v8. The PMOS follower of each
AG cell has its gate on an input at 0 V, so its source-gate voltage must
stay below the half rail (0.81 V at 1.62 V) with room left for the tail.
The vdta_op testbench biases a lone follower finger of each pfet
flavour (w = 1 µm, l = 0.35 µm, bulk on the source) at the 3 µA tail finger
current beside the VDTA, and also reads the VDTA's own follower:

.. list-table:: Source-gate voltage at 1.62 V and -40 °C (mV)
   :header-rows: 1

   * - Corner
     - pfet_01v8
     - pfet_01v8_lvt
     - VDTA follower
   * - ss
     - 1173
     - 648
     - 638
   * - sf (slow pfet)
     - 1213
     - 695
     - 672

Over the five corners at -40, 27 and 125 °C and 1.62 V the regular finger
needs at least 816 mV (fs, 125 °C), so at the low supply it cannot be
biased from a 0 V input at any corner or temperature. The figures come from
``signoff sim signoff/memcap.toml vdta_op --corner ss,sf,tt,fs,ff
--at temp=-40,27,125 --at vdd=1.62`` on the extracted VDTA. The departure
stays unmet in ``signoff/pending`` as ``plan:spec:device_flavour``. Wider or
longer regular fingers were not simulated.

Bias
----

The bias references are design inputs in ``spec/memcap.toml``, given as the
current of one tail finger:

.. list-table::
   :header-rows: 1

   * - Input
     - Finger current
   * - V_BF0, rest value of the first cell
     - 1.75 µA
   * - V_BS, low end (highest g_mS)
     - 3.0 µA
   * - V_BS, high end (lowest g_mS)
     - 0.5 µA
   * - VBM, mirror bias
     - 1.75 µA

Results
-------

The figures below come from ``signoff run signoff/memcap.toml`` and
``signoff sim signoff/memcap.toml gm_ac --corner ss --at temp=125 --at
vdd=1.62,1.8,1.98`` on 2026-12-24, on the extracted VDTA built by ``make``
from the committed sizes (run G of the design review table). The bandwidth
rows are judged at ss, 125 °C only.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - g_mF -3 dB (MHz)
     - 229.2
     - 244.9
     - 257.4
   * - g_mS -3 dB, low V_BS end (MHz)
     - 374.7
     - 401.2
     - 412.0
   * - g_mS -3 dB, high V_BS end (MHz)
     - 118.0
     - 123.2
     - 127.7
   * - g_mF (mS)
     - 0.615
     - 0.759
     - 0.874
   * - g_mS, low and high V_BS end (mS)
     - 0.720, 0.335
     - 0.937, 0.398
     - 1.119, 0.463

The testbench ``benches/gm_ac.sp`` holds every output at AC ground, drives
P for the first cell and Z for the second, and ``benches/gm_ac.tcl`` reads
the -3 dB point of each output against its value at 100 kHz. The figure of a
cell is the lowest over its two outputs that feed the loop (zc and z, or x+
and copy A). Copy B only feeds C2, which integrates it, so its bandwidth is
not judged. With the mirrors on VBM, g_mS changes by 2.15 to 2.42 between
the two V_BS ends at ss, 125 °C, where the first VDTA, whose mirrors took
the tail gate, changed by 1.58 to 1.83.

The output pairs cost quiescent current. The worst point over the five
corners at -40, 27 and 125 °C and 1.98 V is fs, 125 °C, where the VDTA
draws 1026.9 µA at the low-V_BS end and 640.3 µA at the high end, against
728.0 µA and 480.1 µA for the first VDTA (schematic, ``tclsh tests/deck.tcl
benches/vdta_op.sp fs 125 1.98 tests/cases/first_vdta`` on a copy of the
testbench whose follower probe reads ``v(xdut.xcore.aps)``, the node's name
inside the wrapper of the first VDTA). The
extracted figures come from ``signoff sim signoff/memcap.toml vdta_op
--corner ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.98``, and ff, 125 °C
follows at 1018.4 µA. Of the 299 µA added at fs, about 120 µA runs in the
inverted branches, and most of the rest in the output copies, because the
inverted copies see two stages of channel-length modulation (the feed
devices sit at about 1.3 V of drain voltage against 0.5 V on the diodes) and
so copy about 30 % more than the direct ones. The specification's supply
row is left to the emulator study, which must rebalance it (see
``signoff/pending``).

Arrangements tried
------------------

Each arrangement was run through the two case decks on its schematic. The
DC sweep ``tests/cases/vdta_dc_sweep.sp`` holds every output at 0 V and
sweeps v_z over ±0.9 V at both V_BS ends, then v_in. It prints the residue
r(v_z) - r(0) with r = x+/m + copy A over ±v_z,peak (0.212 V, from 200 µA
at 10 MHz on m C1 = 15 pF), the tracking of copy A against x+/m and of z
against zc/m over the swing, copy A against x+/m at 10 MHz, and the largest
sourced and sunk currents of x+ and zc over the sweep. The loop deck is
described in the next section. The arrangements were:

.. list-table::
   :header-rows: 1

   * - Name
     - Outputs
     - Netlists
   * - first
     - x+ and zc from one side's mirror, copy A, copy B and z from the other
     - ``tests/cases/first_vdta``
   * - quarter
     - every output half direct and half inverted, inverted branches at a
       quarter in both cells
     - ``tests/cases/output_study.tcl quarter``
   * - half
     - as quarter, inverted branches at half in both cells
     - ``tests/cases/output_study.tcl half``
   * - same side
     - z and copy A as inverted copies of the side that gives zc and x+,
       the other side idle
     - ``tests/cases/output_study.tcl same_side``
   * - chosen
     - as quarter in the first cell and as half in the second
     - the committed netlists

To repeat a row, write the netlists and run the decks, for example:

.. code-block:: sh

   tclsh tests/cases/output_study.tcl half build/variants/half
   tclsh tests/deck.tcl tests/cases/vdta_dc_sweep.sp tt 27 1.8 build/variants/half
   tclsh tests/deck.tcl tests/cases/vdta_loop.sp ff 125 1.98 build/variants/half

Residue and tracking at tt, 27 °C, 1.8 V, low and high V_BS end:

.. list-table::
   :header-rows: 1

   * - Arrangement
     - residue (µA)
     - residue over ±0.4 V (µA)
     - copy A against x+/m (%)
     - same at 10 MHz (%)
     - z against zc/m (%)
     - r(0) (µA)
   * - first
     - 8.24, 24.72
     - 18.25, 91.11
     - -1.48, -6.52
     - 1.19, 3.42
     - 1.35
     - -6.43, -7.61
   * - quarter
     - 1.06, 0.13
     - 4.64, 1.70
     - 0.05, 0.01
     - 0.29, 0.41
     - -0.22
     - 0.97, 1.65
   * - half
     - 1.06, 0.13
     - 4.64, 1.70
     - 0.05, 0.01
     - 0.22, 0.20
     - -0.22
     - 0.97, 1.65
   * - same side
     - 1.34, 2.98
     - 5.57, 4.64
     - -0.21, 9.06
     - 1.48, 12.7
     - 0.71
     - 0.97, 1.65
   * - chosen
     - 1.06, 0.13
     - 4.64, 1.70
     - 0.05, 0.01
     - 0.22, 0.20
     - -0.22
     - 0.97, 1.65

Quarter, half and chosen have the same DC figures, because the scale of the
inverted branch changes only the current of the U and W diodes, not the
current density of any copy. They differ at 10 MHz and in supply current.
The residue of the chosen arrangement is 1.46 % and 0.39 % of the x+/m
peak at tt, against 11.3 % and 39.4 % for the first VDTA.

At ss, 125 °C, 1.62 V:

.. list-table::
   :header-rows: 1

   * - Arrangement
     - residue (µA)
     - copy A against x+/m (%)
     - z against zc/m (%)
     - x+ source and sink, low V_BS (µA)
     - x+ source and sink, high V_BS (µA)
     - zc source and sink (µA)
   * - first
     - 3.13, 11.79
     - 0.89, -1.36
     - -3.13
     - 243, -162
     - 219, -214
     - 135, -320
   * - quarter, half and chosen
     - 0.70, 0.13
     - 0.71, 0.24
     - -1.20
     - 281, -172
     - 241, -108
     - 155, -280
   * - same side
     - 0.92, 1.42
     - -1.71, 5.55
     - -2.10
     - 249, -200
     - 214, -117
     - 135, -320

The reach of x+ and zc at tt is 395 and -356 µA (x+, low V_BS) and 305 and
-392 µA (zc) for the chosen arrangement, against 320 and -351 µA and 249 and
-465 µA for the first VDTA. At ss, 125 °C, 1.62 V zc sources only 155 µA,
short of the 286 µA the loop needs at its peak, so the reach rows of the
next testbench will need the emulator study's sizing.

Loop and supply, direct-mode loop at 200 µA and 10 MHz (low and high V_BS
end), and quiescent current of the schematic VDTA at fs, 125 °C, 1.98 V
(low V_BS end, ``idd_low_ua`` of ``tclsh tests/deck.tcl benches/vdta_op.sp
fs 125 1.98 BASE``):

.. list-table::
   :header-rows: 1

   * - Arrangement
     - tt, 27 °C, 1.8 V: largest V_C2 - V_BF0 (mV)
     - ff, 125 °C, 1.98 V: largest V_C2 - V_BF0 (mV)
     - ff: v_in peak (V)
     - quiescent (µA)
   * - first
     - 710, 753 (latched, v_in at 0.94 V)
     - 370, 552 (latched)
     - 0.315, 0.954
     - 728.0
   * - quarter
     - 146, 48
     - 123, 85
     - 0.307, 0.248
     - 959.0
   * - half
     - 146, 48
     - 123, 85
     - 0.307, 0.248
     - 1077.0
   * - same side
     - 116, 67
     - 147, 134
     - 0.349, 0.241
     - 872.3
   * - chosen
     - 146, 48
     - 123, 85
     - 0.308, 0.248
     - 1026.9

The quarter arrangement is the cheapest of the odd ones, but its g_mS
bandwidth at ss, 125 °C, 1.62 V and the high-V_BS end is 100.1 MHz on the
extracted VDTA, against the row's 100 MHz, because the single U and W diode
fingers of the second cell drive six copy fingers each. Half-scale branches
in the second cell give 118.0 MHz for 68 µA more. The same-side arrangement
costs least, but its copies of one sense pass through one more node than
the others, so copy A is 9 % off x+/m at the high-V_BS end at DC and 12.7 %
at 10 MHz, far outside the 2 % tracking budget of mobcap-sizer
architecture (section Budgets), and its V_C2 drifts 13 mV a period at ff.
The chosen arrangement therefore uses quarter-scale branches in the first
cell and half-scale ones in the second.

Direct-mode loop test case
--------------------------

``tests/cases/vdta_loop.sp`` places the schematic VDTA in the direct-mode
loop of mobcap-sizer architecture (section Topology) with ideal elements:
C1 and C2 of 5 pF, a switch that ties C2 to a buffered V_BF0 while RESET is
asserted, and a servo whose error is copy B's current averaged over one
period. The servo injects a proportional part and a clamped integral part
(±50 µA) into Z, with ten times the gain while RESET is asserted. The
input is 200 µA at 10 MHz, a cosine from t = 0. RESET is released at a peak
of q after 50 periods, and the figures are taken over the five periods after
release, at both V_BS ends in one run. The ideal elements stay in
``tests/cases/``.

``tests/loop.test`` runs it at tt, 27 °C, 1.8 V and at ff, 125 °C, 1.98 V
and fails when the loop latches, that is when V_C2 leaves V_BF0 by 0.2 V
or more, or v_in comes within 0.1 V of a rail. The same suite runs the deck
on an ideal VDTA (``tests/cases/vdta_ideal.spice``), where v_z,peak,
v_in,peak, the pinch figure, the V_C2 swing and the supply current agree
with the hand figures of the linear loop within 0.3 %, and with 60 µA of
rest residue at Z, beyond the servo's clamp, where the loop must latch. It
also runs the first VDTA (``tests/cases/first_vdta``) at tt, where the loop
must latch at both V_BS ends, as it does.

.. list-table:: Chosen arrangement, ``tclsh tests/deck.tcl tests/cases/vdta_loop.sp CORNER TEMP VDD`` (low and high V_BS end)
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 1.8 V
     - ff, 125 °C, 1.98 V
   * - supply current, fifth period (mA)
     - 0.695, 0.425
     - 1.112, 0.709
   * - pinch (%)
     - 93.0, 96.2
     - 87.8, 92.5
   * - v_z peak, fifth period (V)
     - 0.182, 0.189
     - 0.203, 0.201
   * - v_in peak after release (V)
     - 0.396, 0.287
     - 0.308, 0.248
   * - largest V_C2 - V_BF0 after release (mV)
     - 146, 48
     - 123, 85
   * - change of mean V_C2 from the fourth to the fifth period (mV)
     - 5.34, 0.71
     - -2.33, -4.97
   * - mean copy B current, fifth period (nA)
     - 253, 47
     - 52, -141
   * - servo correction at the end (µA)
     - -2.05, -2.83
     - -12.0, -10.7

The loop holds at both points and both V_BS ends, but it does not settle to
the 1 mV rule of mobcap-sizer architecture (section Operating point and
memory). The servo acquires slowly because Z is not a pure integrator. The
output conductances at the input node and at Z give Z a real admittance at
10 MHz, which ``tests/cases/vdta_z_admittance.sp`` measures with the VDTA
wired as in the loop:

.. list-table:: Real admittance of Z at 10 MHz, low and high V_BS end (µS)
   :header-rows: 1

   * - Point
     - chosen
     - first
   * - tt, 27 °C, 1.8 V
     - 79.0, 37.7
     - 53.4, 25.3
   * - ss, 125 °C, 1.62 V
     - 63.5, 32.7
     - 53.6, 28.5
   * - ff, 125 °C, 1.98 V
     - 107.5, 57.9
     - 84.5, 43.4

That is 12 to 34 % of ωC1 (314 µS), against the 5 % (16 µS) of the budget
in mobcap-sizer architecture (section Budgets). The admittance is positive,
so it damps the loop, but it takes C_M^-1 off phase. The rework did not
address it. The vdta_dc testbench below holds it to the Z conductance row,
and the row is listed in ``signoff/pending``. At ff the rest residue
at Z is about 12 µA (r(0) of 4.7 µA from the second cell's pair and 5.4 µA
from the first cell's), which the servo carries.

vdta_dc testbench
-----------------

``benches/vdta_dc.sp`` measures the properties of the VDTA that the
direct-mode loop relies on, and ``benches/vdta_dc.tcl`` turns its data into
figures. The sign-off holds them to eight project rows, ``loop_*`` in
``signoff/memcap.toml``, at the five corners, at -40, 27 and 125 °C and at
1.62, 1.8 and 1.98 V. Each row holds at both V_BS ends. The rows follow
mobcap-sizer architecture (section Budgets). They are derived by the
project for the loop, and they are not limits of the specification. The
rows are named by the role of the node (IN or Z), so that the inverting-mode
outputs can be held to them once the mode switch exists. Only direct mode
is measured now.

One run of the testbench does the following at each V_BS end, with N at
ground:

- The testbench sweeps Z with every output held at 0 V, and reads x+,
  copy A and copy B.
- At ±v_z,peak it takes copy B's current, which sets the V_C2 swing
  I_B,peak/(ωC2) of the loop. It then sweeps P with VBF raised by that swing
  above V_BF0, where g_mF is lowest, and reads zc and z. A sweep of P at
  V_BF0 is shared by both ends.
- It runs AC at the stimulus frequency with the VDTA wired as in the loop:
  P, zc and x+ on IN, z and copy A on Z, and C1 on Z. The outputs reach
  their nodes through pairs of resistors that the control script swaps
  (1 mΩ and 1 TΩ), so that one netlist serves both wirings.

The transfer curves come from a slow ramp in a transient run, not from
``.dc``. Under the kit's HSPICE compatibility mode, which signoff uses,
ngspice's ``.dc`` took 56 s for one run at tt, 27 °C, 1.8 V on the
schematic, and the ramp takes about 5 s. The ramp runs from 0 V up to the positive rail, down to the
negative rail and back to 0 V in 20 ms, so every voltage is passed rising
and falling. ``benches/vdta_dc.tcl`` puts both passes onto a 5 mV grid and
fails the run if they differ by more than 50 nA anywhere. That is how a
transfer that is not single-valued, or a ramp that is not quasi-static,
shows up. Over the 45 points on the schematic the two passes differed by at
most 26 nA, and the mean of the two is used. With ngspice's default
relative tolerance of 1e-3, the passes differed by up to 91 nA (on 545 µA of
zc at ff, -40 °C, 1.98 V), so the testbench sets ``reltol=1e-4``.

v_z,peak is I_m/(ωmC1) = 0.2122 V, from the stimulus in ``spec/memcap.toml``.
I_x,peak is the larger |x+| at ±v_z,peak. The peak current of zc is
sqrt(I_m² + I_x,peak²), because i_in and the x+ current are in quadrature
(mobcap-sizer architecture, section Physical bounds). v_in,peak is that
current over the lowest g_mF of the two P sweeps.

.. list-table:: Figures of vdta_dc (each printed once for each V_BS end, low end first)
   :header-rows: 1
   :widths: 18 52 30

   * - Figure
     - What it is
     - Row
   * - ``z_residue_pct``
     - Largest \|r(v_z) - r(0)\| over ±v_z,peak, with r = x+/m + copy A, as a
       share of I_x,peak/m
     - loop_z_residue, at most 2 %
   * - ``z_offset_ua``
     - Rest current at Z that the servo carries: r(0) plus the first cell's
       rest pair zc/m + z at v_in = 0 (the input node settles where zc and
       x+ cancel, which moves z by zc(0)/m + x+(0)/m)
     - loop_z_offset, within ±25 µA, half of the servo clamp in
       ``spec/memcap.toml``
   * - ``z_track_pct``
     - Largest deviation of z + zc/m from its value at 0 over ±v_in,peak,
       at V_BF0 and at the swing, as a share of the largest \|zc/m\| there;
       or the residue share of copy A against x+/m, if that is larger
     - loop_z_track, at most 2 %
   * - ``zc_reach_ua``, ``xp_reach_ua``
     - Smaller of the largest sourced and the largest sunk current of zc
       (the lower of the two P sweeps) and of x+
     - printed only; the rows read the margins below
   * - ``reach_margin_f``
     - Reach of zc over its peak current sqrt(I_m² + I_x,peak²), or of z
       over that current divided by m, whichever is smaller
     - loop_in_reach_f, at least 1.2
   * - ``reach_margin_s``
     - Reach of x+ over I_x,peak, or of copy A over I_x,peak/m, whichever is
       smaller
     - loop_in_reach_s, at least 1.2
   * - ``lin_span_f_v``
     - Narrower side of the span around 0 V over which the g_m of zc and of
       z stays within 10 % of its value at 0, in either P sweep
     - printed only; the row reads ``lin_margin_f``
   * - ``lin_margin_f``
     - ``lin_span_f_v`` over v_in,peak
     - loop_span_f, at least 1
   * - ``lin_span_s_v``
     - The same span for x+, copy A and copy B on the Z sweep
     - loop_span_s, at least 0.2123 V (v_z,peak, rounded up)
   * - ``g_z_us``
     - Real part of the admittance of Z at the stimulus frequency, in the
       loop wiring, without a servo
     - loop_z_conductance, from 0 to 15.7 µS (5 % of ωC1)
   * - ``xp_peak_ua``, ``in_peak_ua``, ``gmf_min_ms``, ``gmf_ms``,
       ``gms_ms``, ``vz_peak_v``, ``vin_peak_v``, ``vc2_swing_v``,
       ``r0_ua``, ``rz0_ua``
     - I_x,peak, the zc peak current, the lowest g_mF and g_mF at V_BF0,
       g_mS, v_z,peak, v_in,peak, the V_C2 swing, r(0) and the first cell's
       rest pair
     - printed only

The reach and the first cell's span are held as margins because what the
loop needs of them changes with g_mS and g_mF, which change with the corner
and with V_BS. A fixed number of µA or volts would have to cover the
largest I_x,peak and the lowest g_mF of different corners at once: 311 µA
at fs, -40 °C, 1.98 V and 0.30 mS at sf, -40 °C, 1.62 V would ask the first
cell for a span of 1.25 V, beyond the rails. The second cell's swing,
v_z,peak, does not depend on the corner, so its span is held in volts. The
tests in ``tests/vdta_dc.test`` hold the numbers of loop_span_s,
loop_z_conductance and loop_z_offset to ``spec/memcap.toml``.

.. list-table:: vdta_dc on the extracted VDTA, run I of the design review table (low and high V_BS end)
   :header-rows: 1
   :widths: 22 22 34 22

   * - Figure
     - tt, 27 °C, 1.8 V
     - Worst of 90 values
     - Row
   * - z_residue_pct
     - 1.50, 0.42
     - 3.98 (sf, -40 °C, 1.62 V, high end)
     - at most 2
   * - z_offset_ua
     - 2.50, 3.18
     - 16.86 (fs, 125 °C, 1.98 V, low end); least -3.68
     - ±25
   * - z_track_pct
     - 4.82, 2.78
     - 8.45 (sf, -40 °C, 1.98 V, low end)
     - at most 2
   * - zc_reach_ua
     - 254.4, 281.0
     - 50.9 (sf, -40 °C, 1.62 V, low end)
     -
   * - xp_reach_ua
     - 355.5, 225.6
     - 41.3 (sf, -40 °C, 1.62 V, high end)
     -
   * - reach_margin_f
     - 0.86, 1.26
     - 0.215 (sf, -40 °C, 1.62 V, low end)
     - at least 1.2
   * - reach_margin_s
     - 1.61, 2.28
     - 0.554 (sf, -40 °C, 1.62 V, low end)
     - at least 1.2
   * - lin_span_f_v
     - 0.117, 0.173
     - 0.037 (sf, -40 °C, 1.62 V)
     -
   * - lin_margin_f
     - 0.221, 0.536
     - 0.049 (sf, -40 °C, 1.62 V, low end); best 0.936
     - at least 1
   * - lin_span_s_v
     - 0.123, 0.097
     - 0.029 (sf, -40 °C, 1.62 V, low end); best 0.299
     - at least 0.2123
   * - g_z_us
     - 79.0, 37.7
     - 107.5 (ff, 125 °C, 1.98 V, low end); least 18.8
     - 0 to 15.7
   * - xp_peak_ua
     - 216.9, 98.9
     - 310.5 (fs, -40 °C, 1.98 V, low end)
     -
   * - gmf_min_ms (gmf_ms)
     - 0.555, 0.690 (0.818)
     - 0.296 (sf, -40 °C, 1.62 V, low end)
     -
   * - vin_peak_v
     - 0.532, 0.323
     - 0.752 (sf, -40 °C, 1.62 V, low end)
     -
   * - vc2_swing_v
     - 0.115, 0.055
     - 0.162 (ff, -40 °C, 1.98 V, low end)
     -

Only the rest current at Z meets its row. At tt, at the low-V_BS end, the
loop's input swing reaches 0.53 V, because the V_C2 swing of 0.115 V lowers
g_mF from 0.818 to 0.555 mS. The first cell stays within 10 % of its g_m
over ±0.117 V only, so z stops tracking zc/m, and zc reaches 254 µA where
the loop carries 295 µA. The sf corner (fast NMOS, slow PMOS) at -40 °C
and 1.62 V is the worst point of nearly every figure: there g_mF at V_BF0
is 0.35 mS and zc reaches 51 µA. These are rows for the size step of the
emulator study, and every one stands in ``signoff/pending`` with its figure.
The extracted figures agree with those of the schematic
(``signoff sim signoff/memcap.toml vdta_dc --corner ss,sf,tt,fs,ff --at
temp=-40,27,125 --at vdd=1.62,1.8,1.98 --schematic``) within 0.3 % at all
90 values, and within 0.5 nA where a rest current is near zero. The
extraction adds wire capacitance and no resistance, so it barely moves DC
figures, and it moves g_z_us by 0.2 % at most.

``tests/vdta_dc.test`` checks the measurement. Synthetic transfer curves
with a known mismatch, rest currents and tanh saturation give the hand
figures of every printed quantity, among them the residue within 0.5 % and
the spans within 0.5 % of acosh(1/sqrt(0.9)) I_sat/g_m. For every row it
runs one case just past the limit and one just inside. Each worst-case
choice is run with unequal values in both orders: sourced against sunk, the
two sides of a span, the outputs of a cell, the two P sweeps, and the two
pairs of the tracking figure. Missing, garbled, one-way, short and
inconsistent data fail with no figure. The deck itself runs on the ideal
stand-in ``tests/cases/vdta_ideal.spice`` with a 2 % tracking error and x+
and zc saturating at 400 and 300 µA, where the residue, both spans, the Z
conductance and the V_C2 swing match the hand figures within 0.5 %. On the
schematic at tt, 27 °C, 1.8 V the ramp's r(0), residue, first cell's rest
pair and x+ reach agree within 5 % with ``.dc`` sweeps of
``tests/cases/vdta_dc_sweep.sp``, and g_z_us within 1 % with
``tests/cases/vdta_z_admittance.sp``, which drives Z alone.
