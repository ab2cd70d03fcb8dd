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
PMOS diode D and the FVF sensor, whose gate node is Y. The core PMOS devices
of a cell stand in a well of their own, VW, which the cell's bias replica
drives.

The tails set the currents of the AG cell. A replica finger in the
testbench, fed with a reference current, makes VBF or VBS, so the tail
currents follow the reference at every corner. The emulator's tuning input
V_BS is therefore a current, a fraction of IBIAS, and not a voltage: a
fixed gate voltage would spread the second cell's tail current by orders of
magnitude over temperature (finding 27 of the design review of the
architecture). The FVF bias, the sink that returns it, and the FVF
reference of every mirror hang on VBM instead, made the same way from a
fixed reference. The size step will make VBM from IBIAS.

Each AG cell has a bias replica, one side of one half cell at rest with its
input on GND, its core drains on a diode and an FVF like the mirror's, and
its core PMOS in the well VW. The replica feeds the tail current into the
diode VBN that biases every follower sink of its cell, so each sink carries
one tail finger's current. It holds the rest current of the cores by the
well: a PMOS copy of the replica's diode current (SENSE) and a multiple of
the sink current (TARGET) meet at VW, so VW rises, and the core PMOS
threshold with it, until the replica's core current is the design multiple
of the tail current. The cell's own cores share VBN and VW and so carry the
same current density. Section Rest current gives the figures.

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
``netlist/mirror.spice``, ``netlist/replica.spice`` and
``netlist/vdta.spice``, and
``layout/vdta.tcl`` turns them into the layout. Each AG cell is two
instances of its half cell, the second one mirrored about the axis. The
half cell holds half the fingers of every device of both sides, so every
pair is common-centroid, and each row begins with a dummy that LVS drops.
The four mirror cells and the two replicas stand beside the AG cells in one
row, and a metal4 channel above the row joins the leaf cells. The mirrors
and the replicas are drawn from their device lists, one row of fingers for
each device class.

The schematics carry one device line for each drawn finger, at the finger's
width, and no m= or mult=. The kit's models shift the threshold with each
device's width, so a lumped device of twelve fingers draws another current
than the twelve fingers the layout holds. With one line a finger, the
schematic VDTA draws 561.8 µA at the low-V_BS end and 306.9 µA at the high
end at tt, 27 °C, 1.8 V, the same as the extracted VDTA (``tclsh
tests/deck.tcl benches/vdta_op.sp tt 27 1.8`` and ``signoff sim
signoff/memcap.toml vdta_op --corner tt --at temp=27 --at vdd=1.8``). The
VDTA holds 311 fingers, which LVS merges into 131 devices with 13 ports,
and takes 8428 µm².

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

The figures below come from ``signoff sim signoff/memcap.toml gm_ac
--corner ss --at temp=125 --at vdd=1.62,1.8,1.98`` on 2026-12-24, on the
extracted VDTA built by ``make`` from the committed sizes (run M of the
design review table). The bandwidth rows are judged at ss, 125 °C only.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - g_mF -3 dB (MHz)
     - 237.7
     - 260.2
     - 275.9
   * - g_mS -3 dB, low V_BS end (MHz)
     - 347.1
     - 371.2
     - 384.6
   * - g_mS -3 dB, high V_BS end (MHz)
     - 122.1
     - 129.9
     - 136.9
   * - g_mF (mS)
     - 0.570
     - 0.640
     - 0.698
   * - g_mS, low and high V_BS end (mS)
     - 0.645, 0.193
     - 0.745, 0.216
     - 0.822, 0.239

The testbench ``benches/gm_ac.sp`` holds every output at AC ground, drives
P for the first cell and Z for the second, and ``benches/gm_ac.tcl`` reads
the -3 dB point of each output against its value at 100 kHz. The figure of a
cell is the lowest over its two outputs that feed the loop (zc and z, or x+
and copy A). Copy B only feeds C2, which integrates it, so its bandwidth is
not judged. With the core current held to the tail current, g_mS changes by
3.34 to 3.44 between the two V_BS ends at ss, 125 °C, against 2.15 to 2.42
before the rest-current rework and 1.58 to 1.83 on the first VDTA.

Rest current
------------

Before the rework the rest current of the AG core was set by the loop of
four gate-source voltages alone, and it followed the corner: zc rested at
27 µA at sf, -40 °C, 1.62 V and at 161.5 µA at fs, 125 °C, 1.98 V, and the
extracted VDTA drew 1026.9 µA at fs, 125 °C, 1.98 V (runs J and H, and a
schematic deck that read the device currents, which was not kept). The
replicas now hold the core current of each cell to a multiple of its tail
current through the well VW. The testbench ``benches/vdta_op.sp`` reads the
rest current of every branch and the headroom of the core devices, and
``benches/vdta_op.tcl`` takes the larger rest current of the two V_BS ends
and the least headroom.

The extracted VDTA renumbers its devices, so the testbench cannot read their
currents by name. It reads them through probes instead: each probe is one
finger of the class it copies, outside the VDTA and on supplies of its own,
whose terminals controlled sources hold at the node voltages of the finger
it copies. A probe on a mirror's diode node gives the current of every
direct copy on it (their drains sit at 0 V like the outputs), a probe on W
gives every inverted PMOS copy, and probes on the feed into U and on the
diode W give the inverted branch. The core probes take the gate, source,
drain and well voltages of the P side of each cell, which at rest equals the
N side, and give the core current and the headroom V_DS - V_DSAT - 50 mV
from their own operating point. ``tests/vdta_op.test`` runs the testbench on
the schematic at tt, 27 °C, 1.8 V and finds the zc figure equal to the sum
of the VDTA's own zc fingers, and the first cell's NMOS headroom within
0.5 mV of the one from the node voltages and the device's V_DSAT.

.. list-table:: Rest current at fs, 125 °C, 1.98 V, low-V_BS end, extracted (µA)
   :header-rows: 1

   * - Branch
     - Before the rework
     - After
   * - outputs: zc, z, x+, copy A, copy B
     - 161.5, 53.8, 214.5, 71.5, 35.8
     - 99.3, 33.1, 124.1, 41.4, 20.7
   * - inverted branches, first and second cell
     - 50.1, 135.8
     - 29.5, 75.3
   * - AG cores, first and second cell
     - 73.4, 102.8
     - 40.3, 54.0
   * - tails, followers, FVF bias, references and replicas
     - 127.6
     - 171.6
   * - VDTA
     - 1026.9
     - 689.3

.. list-table:: Spread over the 45 supply points, extracted (µA, largest over least)
   :header-rows: 1

   * - Figure
     - Least
     - Largest
     - Spread
   * - first cell's cores
     - 29.87 (ss, -40 °C, 1.62 V)
     - 43.85 (ff, 125 °C, 1.98 V)
     - 1.47
   * - second cell's cores, low and high V_BS end
     - 36.65, 6.26
     - 57.59, 11.35
     - 1.57, 1.81
   * - zc (design value 63)
     - 53.84 (sf, -40 °C, 1.62 V)
     - 103.14 (ff, 125 °C, 1.98 V)
     - 1.92
   * - x+, low V_BS end (design value 72)
     - 63.90
     - 128.09
     - 2.00
   * - x+, high V_BS end (design value 12)
     - 14.40
     - 38.66
     - 2.68
   * - VDTA, low and high V_BS end
     - 428.5, 237.1
     - 718.7, 407.4
     - 1.68, 1.72

The figures come from ``signoff sim signoff/memcap.toml vdta_op --corner
ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62,1.8,1.98`` (run L). The
cores hold within 1.47 to 1.81 where they spread by about 6 before, but the
outputs still spread by 1.9 to 2.7, because each copy carries 18 to 64 %
more than its finger ratio, more so at high supply and temperature and at
small currents. The copies are as they were, and the copy row of
mobcap-sizer architecture (section Budgets) is part 2 of the rework. The
worst point of the rest current has moved from fs to ff, 125 °C, 1.98 V.

The least core headroom is -127.6 mV at fs, 125 °C, 1.62 V, where the slow
NMOS pulls X down so far that the core PMOS of the first cell has 142 mV of
V_SD against 220 mV of V_DSAT. It is -23.2 mV at fs, 125 °C, 1.8 V and
-44.2 mV at sf, -40 °C, 1.62 V, where the second cell's core NMOS drains
into the mirror's diode at 0.75 V below VDD. The other 42 points keep every
core device 10 mV or more above V_DSAT + 50 mV.

The project's rows in ``signoff/memcap.toml`` hold these figures at the 45
points: rest_current (at most 450 µA at both V_BS ends), rest_zc,
rest_xp_low and rest_xp_high (0.88 to 1.14 times the design value) and
core_headroom (at least 0). They are not limits of the specification. The
design values follow from ``spec/memcap.toml`` and the finger counts (each
replica holds its diode current at target/sense sink fingers, a side
carries twice the replica's core current, and a full output copies
full/diode of both sides), and ``tests/vdta_op.test`` ties the limits to
them. Every one of the five rows is unmet and stands in
``signoff/pending`` with its figure.

Arrangements tried for the rest current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each arrangement was written by the netlist writer as it stood at the time,
or by editing its netlists, and run on the schematic at the 45 points with
a scratch deck that read every device's current and V_DS - V_DSAT by name.
Neither the intermediate writers nor the scratch decks are kept, so these
rows cannot be repeated from this commit. The landed arrangement's figures
come from the commands given above. Spreads are of the core current per
side, largest over least.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 32

   * - Arrangement
     - Core spread: first cell, second cell low and high end
     - Worst VDTA rest current (µA)
     - Outcome
   * - Replica sets the follower sinks: a copy of the replica's FVF diode
       into VBN against the tail reference, both core drains on FVFs
     - 1.15, 1.12, 1.66
     - 781 (sf, -40 °C, 1.62 V)
     - The sinks must move their current 60-fold over the corners in weak
       inversion: 29 µA a follower at sf, -40 °C and 0.4 µA at fs, 125 °C
   * - As above with half the FVF bias and the PMOS FVF reference at
       l = 4 µm
     - 1.17, 1.17, 1.34
     - 817 (sf, -40 °C, 1.62 V)
     - The loop test case oscillated near 500 MHz at tt (v_in 0.89 V);
       the input node's impedance had a negative real part near 1 GHz
   * - As above with NMOS followers of w = 0.5 µm, l = 0.5 µm
     - 1.15, 1.15, 1.75
     - 734
     - Followers starve at 0.07 µA at ff, 125 °C
   * - As above with a fixed floor of one sink finger on VBNM
     - 2.35, 2.44, 7.87
     - 1333 (ff, 125 °C, 1.98 V)
     - The floor alone gives too much core current when hot
   * - No replica, both core drains on FVFs, sinks following the tail
     - 3.39, 3.47, 4.93
     - 1621 (ff, 125 °C, 1.98 V)
     - The spread that the core's own loop gives with low-voltage loads
   * - Replica sets the sinks, core NMOS on the diode
     - 1.32, 1.32, 1.34
     - 918 (sf, -40 °C, 1.62 V)
     - The loop holds, but g_mS reaches only 13.7 to 26.5 MHz at the
       high-V_BS end at ss, 125 °C extracted, because the sinks starve
   * - Replica sets the well VW of the core PMOS (landed), sinks following
       the tail at one finger's current
     - 1.49, 1.58, 1.66 (extracted 1.47, 1.57, 1.81)
     - 713 (extracted 719, ff, 125 °C, 1.98 V)
     - Both bandwidth rows met, the input node's real part positive at
       eight points, headroom short at 3 of 45 points
   * - As landed with 1.5 and 2 times the sink current
     - 1.62, 1.62, 1.55 and 1.76, 1.76, 1.50
     - 908 and 1096
     - The well cannot pull the hot corners down far enough
   * - As landed with the core NMOS on a PMOS FVF (gate node G)
     - not run at 45 points
     - not run
     - The input node's impedance has a real part of -11 kΩ at 1.06 GHz at
       tt (``tests/cases/vdta_in_impedance.sp``)
   * - As above with 3 MOS capacitors (w = 2 µm, l = 1.5 µm) from G to
       VDD and the VC diode at l = 2 µm
     - 1.54, 1.68, 2.01
     - 788
     - Every core device at 17 mV or more of headroom, but g_mS falls to
       85.4 MHz at the high-V_BS end at ss, 125 °C, 1.62 V extracted, and
       the input node's real part is negative near 0.6 to 0.8 GHz at five
       of eight points (-17.5 kΩ at tt)

The FVF on the diode side is what the headroom row needs, and it must be
made stable before it lands: its two poles, at D and at the heavily loaded
gate node G, add phase to the first cell's transconductance, and the input
node, where zc drives its own input P, then shows a negative real part. A
capacitor from G to VDD large enough to damp it at every point costs the
g_mS bandwidth row, so it is left to part 2 of the rework with the copy
cascodes, which change the load on G. The input node's impedance is
checked with

.. code-block:: sh

   tclsh tests/deck.tcl tests/cases/vdta_in_impedance.sp tt 27 1.8

which prints the least real part (in_real_min_ohm) from 1 MHz to 3 GHz, at
the high-V_BS end. The landed VDTA gives 959 to 1260 Ω at tt, 27 °C,
1.8 V, ss, -40 °C and ss, 125 °C, 1.62 V, sf, -40 °C, 1.62 V, fs and tt,
125 °C, 1.62 V and ff at -40 and 125 °C, 1.98 V.

Copies at their ratio and the cold drive
----------------------------------------

Part 2 of the rework was to hold every copy within 5 % of its finger ratio
with output-side cascodes, and to give the outputs that drive IN an
expansion of at least 4 at the cold slow points (mobcap-sizer
architecture, section Rest current and headroom). Neither landed. This
section gives the measurement that part 2 added, the figures of the landed
VDTA, and the arrangements tried.

Copy error
~~~~~~~~~~

vdta_op measures every copy against its diode at rest. The probes stand in
``benches/copy_probes.spice``, which ``bin/mobcap-sizer write`` writes from
the sizes. There is one probe finger for each diode and each copy of the
four mirrors and two replicas, of the same class, with its gate and drain
held by controlled sources at the voltages of the finger it stands for and
its source on the probe rails. Its current is that finger's current, and
the name of its ammeter names the copy and its diode. ``copy_error_pct`` is
the largest |I_copy/I_diode - 1| over every copy and both V_BS ends, and
the project row copy_error holds it at 5 % at the 45 points. The test
``vdta-op-probes-hand`` compares one figure with the schematic's own device
currents at tt, 27 °C, 1.8 V: UFEED of mirror_fp is 30.91 % high by the
probes and by the devices.

On the landed VDTA (run P of the design review table, extracted, 45 points)
the figure runs from 41.0 % at sf, -40 °C, 1.62 V to 169.6 % at fs, 125 °C,
1.98 V. The worst copy at every point is in the second cell at the high-V_BS
end: UFEED (the PMOS copy of D into the NMOS diode U) or WFEED (the NMOS
copy into the PMOS diode W). At tt, 27 °C, 1.8 V the copies read, in %:

.. list-table:: Copy errors at tt, 27 °C, 1.8 V, low-V_BS end, run P
   :header-rows: 1

   * - Copy
     - First cell
     - Second cell
   * - direct PMOS (OP, on D)
     - 18.8
     - 15.5
   * - direct NMOS (ON, on Y)
     - 25.1
     - 24.8
   * - inverted PMOS (PW, on W)
     - 14.9
     - 12.0
   * - inverted NMOS (NU, on U)
     - 5.1
     - 4.6
   * - UFEED
     - 30.9
     - 25.8
   * - WFEED
     - 32.5
     - 31.0
   * - replica SENSE
     - 26.3
     - 14.0

At the high-V_BS end the second cell's copies read 8.9 to 74.8 %. Every
copy drains on an output at 0 V (0.81 V from its rail at 1.62 V) or on the
other rail's diode, against its own diode's gate voltage of 0.4 to 0.8 V.
At the high-V_BS end a finger carries about 1 µA, where the lvt devices are
in weak inversion and the drain voltage moves the current through DIBL as
well as through channel-length modulation.

Cold drive before part 2
~~~~~~~~~~~~~~~~~~~~~~~~

Run P gives, on the landed VDTA at the two cold slow points (reach from
vdta_dc, rest current of the sourcing leg from vdta_op, expansion e the
reach over the rest current; the zc figures are taken at the V_C2 swing of
each V_BS end):

.. list-table:: Reach and expansion at -40 °C, 1.62 V, run P
   :header-rows: 1

   * - Point
     - zc reach (µA), low and high end
     - zc rest (µA)
     - zc expansion
     - x+ reach (µA), low and high end
     - x+ rest (µA), low and high end
     - x+ expansion
   * - ss
     - 73.9, 83.4
     - 54.14
     - 1.37, 1.54
     - 92.3, 40.9
     - 65.07, 14.24
     - 1.42, 2.87
   * - sf
     - 73.8, 78.0
     - 53.84
     - 1.37, 1.45
     - 73.3, 50.6
     - 63.90, 14.46
     - 1.15, 3.50

A sweep of P by operating points at sf, -40 °C, 1.62 V on the schematic
shows why zc stops. As v_in rises from 0 to 0.3 V, D - X of the P side's
core NMOS falls from 30 to 6 mV and the P side's diode current stays at
3.2 to 3.3 µA a finger, while the core PMOS on the other side keeps 0.6 V
of V_SD. X sits at v_in + V_SG of the PMOS follower - V_GS of the core
NMOS, and D one PMOS diode drop (0.78 to 0.84 V at the slow PMOS corner)
below VDD: the stack from VDD to X holds two PMOS source-gate voltages
against one NMOS gate-source voltage, and at sf the PMOS ones are the
large ones. The tail of the P side has 13 mV left at v_in = +0.3 V and the
sink 10 mV at -0.3 V.

Arrangements tried for the copies and the cold drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Part 2 of the rework tried the arrangements below on scratch builds (runs R
and S). None landed. Copy errors are the largest over the points named,
from vdta_op; "7 points" are tt, 27 °C, 1.8 V, sf and ss, -40 °C, 1.62 V,
fs, 125 °C, 1.62 and 1.98 V, ff, 125 °C, 1.98 V and ff, -40 °C, 1.98 V, read
by a scratch deck from the schematic's devices; "30 points" are the five
corners at -40, 27 and 125 °C and 1.62 and 1.98 V by ``signoff sim
signoff/memcap.toml vdta_op --schematic``. Bandwidths are from ``signoff sim
signoff/memcap.toml gm_ac --corner ss --at temp=125 --at vdd=1.62`` on the
schematic (``--schematic``) unless marked extracted; the landed VDTA reads
411.1 MHz (g_mF) and 233.3 MHz (g_mS at the high-V_BS end) on the schematic
and 237.7 and 122.1 MHz extracted. C9, C13 and F2 are kept as patches
in ``doc/arrangements/``; the others were edits of the writer at the time
and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Arrangement
     - Figures
     - Outcome
   * - C1
     - Low-voltage cascodes on every diode and copy: each diode closed
       through its cascode, PMOS cascodes on VCP from a diode on a triode
       finger fed from VBNM, NMOS cascodes on VC like the FVF follower FF,
       cascodes 1/0.35 (PMOS) and 1/0.15 µm (NMOS), FVF bias of 3 fingers
     - Copy error up to 24.8 % (fs, 125 °C, 1.98 V), 7 points
     - The PMOS cascodes' drain voltage moves their source through DIBL
   * - C2
     - C1 with cascodes 1/1 and 1/0.5 µm
     - Copy error at most 5.2 %, 7 points; the PMOS diode's V_SD is 32 to
       87 mV and the core NMOS keeps 12 to 160 mV of V_DS
     - The diode sits in triode and pulls D down onto X
   * - C3
     - C1 with the bias diode at a copy finger's current and cascodes
       2/0.5 µm
     - Copy error up to 26.9 % at fs, 125 °C, 1.62 V, 7 points
     - The diode's cascode is in triode: the diode's V_SG is only 0.37 V
       at the fast PMOS corner, 125 °C
   * - C4
     - C3 with the triode finger of the mirror class
     - Copy error up to 11.9 %, 7 points
     -
   * - C5
     - C4 with PMOS cascodes 4/1 µm
     - Copy error at most 4.2 %, 7 points; Z conductance 1.8 to 3.9 µS at
       ss and sf, -40 °C, 1.62 V (vdta_dc, schematic); zc reach 57.1 µA
       (ss) and 35.9 µA (sf, high end) at -40 °C, 1.62 V
     - Reach at the cold points falls
   * - C6
     - C5 with the bias class (tails) at 1/0.5 µm for a small V_DSAT
     - Rest current 875 µA at fs, 125 °C, 1.98 V against 666 µA; zc reach
       at sf, -40 °C, 1.62 V 37.3 µA against 35.9 µA
     - The tails were not what limits the reach
   * - C7
     - C5 with six PMOS follower fingers a half instead of two
     - zc reach 38.4 µA at sf, -40 °C, 1.62 V; rest current 619 µA at fs,
       125 °C, 1.98 V (7 points); core headroom -250 mV at fs, 125 °C,
       1.62 V and copy error up to 114 %, 30 points
     - Lower X helps the cold NMOS and hurts the hot PMOS; the half cell's
       layout holds two follower fingers
   * - C8
     - C7 with self-cascodes: each diode and copy a stack of two fingers
       on one gate, the upper one 4/0.5 (PMOS) or 4/0.3 µm (NMOS)
     - Copy error 11.6 to 35.4 %, 30 points
     - The lower fingers sit in triode, where the upper finger's drain
       moves them most
   * - C9
     - C5 with the FVF bias, its sink and the VCP bias on each cell's tail
       and sink gates, so that they follow the core current; NMOS cascodes
       2/0.5 µm (``doc/arrangements/lv_cascodes.diff``)
     - Extracted, 45 points: copy error 3.9 to 15.7 %; g_mF 85.5 MHz and
       g_mS 34.3 MHz at ss, 125 °C, 1.62 V; drc, lvs and pex pass, area
       14332 µm²; rest current up to 674.5 µA and core headroom down to
       -177 mV on the schematic, 30 points
     - Both bandwidth rows fail: the cascode inside every diode adds a pole
       inside the diode's loop, and the inverted path holds two diodes in
       a row
   * - C10
     - C9 with cascodes 2/0.5 and 1/0.3 µm
     - 195.4 and 105.7 MHz; copy error up to 36.9 %, 20 points (the five
       corners at -40 and 125 °C, 1.62 and 1.98 V)
     -
   * - C11
     - C9 with cascodes 1/0.35 and 1/0.15 µm
     - 201.3 and 124.4 MHz; copy error up to 59 %, 20 points
     - Small cascodes do not restore the bandwidth
   * - C12
     - Plain diodes, cascodes on the copies only, the copies' V_SD set by a
       weak triode finger
     - 368.4 and 207.9 MHz; copy error 12 to 22 % at the low-V_BS end and
       65 to 87 % at the high end at fs, 125 °C, 20 points
     - The bandwidth returns once the diodes have no cascode
   * - C13
     - Plain diodes; PMOS copies cascoded on VCP from a mirror-class diode
       under a cascode-class diode at a copy finger's current, fed from the
       cell's sink gate; NMOS copies on VC with FF of the cascode class at
       three (first cell) and two (second cell) tail fingers' current; the
       NMOS copies of U without cascode; cascodes 1/0.7 and 1/0.15 µm
       (``doc/arrangements/copy_cascodes.diff``)
     - Schematic, 30 points: copy error at most 16.1 % (fs, -40 °C,
       1.98 V), the NMOS copies of U the worst at 19 of 30 points; rest current
       at most 698.8 µA; core headroom down to -74.9 mV. Extracted at ss,
       125 °C: g_mF 184.4 to 198.3 MHz and g_mS 119.2 to 134.6 MHz at the
       high-V_BS end, so both rows met. drc, lvs and pex pass, area
       10142 µm². vdta_dc on the schematic at ss, sf and tt, -40 and
       27 °C, 1.62 and 1.8 V: Z conductance 5.4 to 29.0 µS, zc reach 67.0
       to 71.1 µA (ss) and 59.5 to 60.7 µA (sf) at -40 °C, 1.62 V, and the
       residue at Z up to 11.4 % and the tracking up to 13.8 % at tt
     - Closest on the copy row, and the cascodes cost 2.4 % of the g_mS
       bandwidth extracted. Not landed: the reach at the cold points falls
       by a fifth, and the residue and tracking rows, already unmet, worsen
       three to five times; the cause of the tracking loss was not
       separated by a run
   * - C13a
     - C13 with FF of the mirror class at one tail finger's current and
       PMOS cascodes 1/0.35 µm
     - Copy error 7 to 44 %, 30 points; the NMOS copies run 13 to 15 %
       low at ss, -40 °C, 1.62 V; 384.8 and 209.3 MHz
     - FF must run at about a copy finger's density
   * - C13b
     - C13 with PMOS cascodes 1/0.35 µm
     - 393.3 and 226.0 MHz; copy error up to 35.1 % at fs, 125 °C,
       1.62 V (the second cell's PMOS copies at the high-V_BS end), 30
       points; rest current at most 697.9 µA
     - The short PMOS cascodes leave the hot PMOS copies off their ratio
   * - C13c
     - C13b with the NMOS copies of U cascoded on a bias VCU from a
       diode pair fed from the tail gate
     - Rest current 732.4 µA (724.4 µA with a one-finger bias and copy
       errors up to 53 %)
     - The bias costs more than the copies save
   * - S1
     - Regular-V_T core NMOS (nfet_01v8), which lowers X
     - zc reach 47.6 to 51.1 µA (ss) and 38.0 µA (sf), rest 32.74 and
       21.96 µA, so e of 1.5 and 1.7; core headroom -273.6 mV; g_mF
       218.0 MHz
     - The expansion rises only because the rest current falls; the core
       PMOS starves at fs, 125 °C
   * - S2
     - Mirror PMOS fingers 3 µm wide (a wider D diode and its copies)
     - zc reach 50.5 to 56.7 µA (ss) and 43.9 to 48.4 µA (sf), e 1.0;
       g_mF 61.4 MHz
     - About 40 % more reach at sf for a third of the bandwidth
   * - S3
     - Core NMOS 1/0.3 µm
     - zc reach 33.5 to 35.4 µA (sf), e 1.0; core headroom -271.5 mV
     -
   * - S4
     - Regular-V_T core NMOS and NMOS followers
     - zc reach 40.2 to 43.3 µA (ss) and 44.6 to 47.7 µA (sf), e 0.9 and
       1.1; core headroom -332.3 mV
     - Reach moves from ss to sf

   * - F1
     - The D-side FVF of part 1 (section Rest current): the mirror PMOS
       fingers on a gate node G that a PMOS follower from D drives, with
       three MOS capacitors from G to VDD
     - zc reach 77.2 and 102.4 µA at ss and 157.3 and 207.3 µA at sf,
       -40 °C, 1.62 V on 61.5 and 60.1 µA of rest current, so e of 1.26
       to 1.66 (ss) and 2.62 to 3.45 (sf); x+ e 1.59 to 2.91 (ss) and 2.95
       to 6.62 (sf); core headroom at least 17.1 mV; rest current up to
       798.2 µA; the real part of the input node's impedance negative at
       3 of 6 points (-80.3 kΩ at ss, -40 °C, near 745 MHz); 228.6 and
       166.4 MHz
     - Closest on reach: the D side no longer limits at sf. At ss the
       sourcing limit is the NMOS follower's sink, whose node BP reaches
       VSS; without the capacitors the input node's real part is negative
       at all six points
   * - F2
     - F1 with the capacitors behind a series resistor, four PMOS fingers
       1/0.35 µm on VSS, from G (``doc/arrangements/dside_fvf.diff``)
     - The DC figures of F1; the real part of the input node's impedance
       positive at all six points (least +752 Ω at ff, -40 °C, 1.98 V,
       near 591 MHz); 194.9 and 139.6 MHz
     - Stable, but g_mS at the high-V_BS end would read about 73 MHz
       extracted (the landed VDTA reads 0.52 of its schematic figure),
       against 100 MHz; not laid out

S1 to S4 were run on C9 on the schematic, by
``signoff sim signoff/memcap.toml vdta_dc --schematic --corner ss,sf --at
temp=-40 --at vdd=1.62``, ``vdta_op --schematic --corner ss,sf,fs,ff --at
temp=-40,125 --at vdd=1.62,1.98`` and ``gm_ac --schematic --corner ss --at
temp=125 --at vdd=1.62``; their baseline read zc reach 52.2 to 56.3 µA (ss)
and 33.7 µA (sf), e 1.0 and 0.83.

What part 2 leaves: no arrangement reached an expansion of 4 at both cold
slow points. Every change that lowers X to give the core NMOS room takes it
from the core PMOS at fs, 125 °C (S1 to S4), and a wider D diode costs the
mirror bandwidth (S2). The low-voltage load on D of part 1 (F1, F2) came
closest: it lifts zc's expansion at sf to 2.6 to 3.5, but at ss the NMOS
follower's sink limits zc at 1.3 to 1.7, the rest current rises to about
0.8 mA, and the compensation that keeps the input node's real part positive
leaves g_mS short of its row. The copies reach their ratio within 5 % only
with a cascode in every diode (C5, C9), which halves the mirror bandwidth;
cascodes on the copies alone (C13) keep the bandwidth and bring the copy
error from 169.6 % to 16.1 %, but cost reach and tracking.

F1 and F2 were run on the state of part 1 that the patch records, on the
schematic, by the same three ``signoff sim`` commands as S1 to S4 and by
``tclsh tests/deck.tcl tests/cases/vdta_in_impedance.sp`` at tt, 27 °C,
1.8 V, ss and sf, -40 °C, 1.62 V, fs and ff, 125 °C, 1.98 V and ff, -40 °C,
1.98 V; neither was extracted.

Arrangements tried for the outputs
----------------------------------

The output pairs were chosen on the VDTA before the rest-current rework (up
to commit 7872bfe), and the figures of this section and the next were
measured there. ``tests/cases/output_study.tcl`` now writes its
arrangements from the current sizes, with the replicas, so to repeat a row
check out that commit first. Each arrangement was run through the two case
decks on its schematic. The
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

.. list-table:: ``tclsh tests/deck.tcl tests/cases/vdta_loop.sp CORNER TEMP VDD`` after the rest-current rework (low and high V_BS end)
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 1.8 V
     - ff, 125 °C, 1.98 V
     - fs, 125 °C, 1.98 V
     - ss, -40 °C, 1.62 V
     - sf, -40 °C, 1.62 V
   * - supply current, fifth period (mA)
     - 0.632, 0.382
     - 0.802, 0.511
     - 0.794, 0.529
     - 0.448, 0.291
     - 0.368, 0.189
   * - pinch (%)
     - 93.4, 98.5
     - 91.3, 97.9
     - 91.7, 98.5
     - 99.6, 100.0
     - 100.0, 99.9
   * - v_z peak, fifth period (V)
     - 0.185, 0.193
     - 0.200, 0.192
     - 0.195, 0.214
     - 0.127, 0.168
     - 0.110, 0.147
   * - v_in peak after release (V)
     - 0.401, 0.274
     - 0.358, 0.280
     - 0.372, 0.299
     - 0.793, 0.874
     - 0.915, 1.014
   * - largest V_C2 - V_BF0 after release (mV)
     - 135, 34
     - 88, 80
     - 101, 114
     - 57, 37
     - 155, 135
   * - change of mean V_C2 from the fourth to the fifth period (mV)
     - 6.83, -1.09
     - -0.73, -11.29
     - -7.07, -21.67
     - 1.09, -2.22
     - 15.44, 20.62
   * - mean copy B current, fifth period (nA)
     - 417, -42
     - 83, -519
     - -263, -1071
     - 106, -91
     - 686, 962
   * - servo correction at the end (µA)
     - -2.61, -2.73
     - -11.1, -8.77
     - -16.1, -12.4
     - -2.52, -3.27
     - 9.67, 7.56

The loop holds at tt, 27 °C, 1.8 V and at ff and fs, 125 °C, 1.98 V at both
V_BS ends, but it does not settle to the 1 mV rule of mobcap-sizer
architecture (section Operating point and memory). At ss and sf, -40 °C,
1.62 V the input swing runs past the 0.81 V half rail, because zc and x+
cannot reach the loop's peak currents there (the reach rows of the next
section); that is part 2 of the rework, drive at the cold slow corner. The
servo acquires slowly because Z is not a pure integrator: the output
conductances at the input node and at Z give Z a real admittance at 10 MHz
of 23.2 to 79.5 µS over the 45 points (27.6 to 66.0 µS at tt, g_z_us of
the vdta_dc testbench, run N), that is 7 to 25 % of ωC1 (314 µS), against
the 5 % (16 µS) of the budget in mobcap-sizer architecture (section
Budgets). The admittance is positive, so it damps the loop, but it takes
C_M^-1 off phase. Cascodes on the copies lowered it to 5.4 to 29.0 µS on
the schematic (arrangement C13 of section Copies at their ratio and the
cold drive), but did not land. At fs,
125 °C, 1.98 V the rest current at Z is 16.1 µA, which the servo carries.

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

When v_in,peak lies past the sweep, that is past the half rail, the
tracking over ±v_in,peak cannot be taken, and the run fails with "the sweep
from -0.81 to 0.81 V does not reach ...": a swing past the rail is a miss,
not a figure. The message then adds a line for each V_BS end that failed,
with the figures that need no input swing: ``zc_reach_ua``,
``xp_reach_ua``, ``reach_margin_f``, ``reach_margin_s``, ``lin_span_f_v``,
``lin_span_s_v``, ``in_peak_ua`` and ``vin_peak_v``, so that an open row can
quote them. The test ``vdta-dc-swing-past-rail`` checks that line against
hand figures of a linear transfer.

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
   * - ``capacity_f_ua``
     - The first cell's linear current capacity, ``gmf_min_ms`` times
       ``lin_span_f_v`` (µA), against the loop's peak of
       sqrt(I_m² + I_x,peak²), 224 µA at I_x,peak = 100 µA; 58.2 µA at the
       low-V_BS end and 110.4 µA at the high end at tt, 27 °C, 1.8 V on the
       schematic (run Y of the design review table)
     - printed only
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

.. list-table:: vdta_dc on the extracted VDTA after the rest-current rework, run N of the design review table (both V_BS ends)
   :header-rows: 1
   :widths: 22 22 34 22

   * - Figure
     - tt, 27 °C, 1.8 V
     - Worst of 90 values
     - Row
   * - z_residue_pct
     - 0.43 to 1.43
     - 3.50 (sf, -40 °C, 1.62 V)
     - at most 2
   * - z_offset_ua
     - 2.86 to 2.96
     - 16.05 (fs, 125 °C, 1.98 V); least -5.45
     - ±25
   * - z_track_pct
     - 2.53 to 4.55
     - 7.46 (sf, -40 °C, 1.98 V)
     - at most 2
   * - zc_reach_ua
     - 208.9 to 243.4
     - 73.8 (sf, -40 °C, 1.62 V)
     -
   * - xp_reach_ua
     - 143.4 to 278.8
     - 38.3 (fs, -40 °C, 1.62 V)
     -
   * - reach_margin_f
     - 0.77 to 1.16
     - 0.236 (fs, -40 °C, 1.62 V)
     - at least 1.2
   * - reach_margin_s
     - 1.52 to 2.19
     - 0.501 (fs, -40 °C, 1.62 V)
     - at least 1.2
   * - lin_span_f_v
     - 0.120 to 0.170
     - 0.028 (sf, -40 °C, 1.62 V)
     -
   * - lin_margin_f
     - 0.214 to 0.525
     - 0.055 (sf, -40 °C, 1.62 V); best 0.619
     - at least 1
   * - lin_span_s_v
     - 0.084 to 0.212
     - 0.023 (sf, -40 °C, 1.62 V); best 0.343
     - at least 0.2123
   * - g_z_us
     - 27.6 to 66.0
     - 79.5 (ff, -40 °C, 1.98 V); least 23.2
     - 0 to 15.7
   * - xp_peak_ua
     - 65.4 to 183.3
     - 241.4 (fs, -40 °C, 1.98 V)
     -
   * - gmf_min_ms (gmf_ms)
     - 0.485 to 0.651 (0.741)
     - 0.402 (fs, 125 °C, 1.62 V)
     -
   * - vin_peak_v
     - 0.323 to 0.560
     - 0.654 (tt, -40 °C, 1.98 V)
     -
   * - vc2_swing_v
     - 0.033 to 0.098
     - 0.128 (ff, -40 °C, 1.98 V)
     -

Only the rest current at Z meets its row, as before the rework. At tt the
loop's input swing reaches 0.56 V at the low-V_BS end, because the V_C2
swing lowers g_mF from 0.741 to 0.485 mS. The first cell stays within 10 %
of its g_m over ±0.12 V only, so z stops tracking zc/m. The cold points at
1.62 V are the worst of nearly every figure: there zc reaches 74 µA and the
second cell's span shrinks to 23 mV. These are rows for part 2 of the
rework and the size step of the emulator study, and every one stands in
``signoff/pending`` with its figure. Before the rework the same testbench
gave the figures of run I, for example 254.4 µA of zc reach and 79.0 µS
at Z at tt at the low-V_BS end.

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
