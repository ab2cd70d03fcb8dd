VDTA core
=========

The VDTA is the active part of the memcapacitor emulator of "Electronically
Adjustable Grounded Memcapacitor Emulator Based on Single Active Component
with Variable Switching Mechanism" (the reference paper, Section 2). It is
made of two class-AB Arbel–Goldminz cells. The first cell takes the input on
P against N and drives z and zc with g_mF. The second cell takes Z against
GND and drives x+, copy A and copy B with g_mS. Each cell is controlled by
the gate of its PMOS tails: VBF for the first cell and VBS for the second.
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
about 0.2 V above VSS. Push-pull copies of the two mirrors make the outputs.

The tails set every current in the cell. A replica finger in the testbench,
fed with a reference current, makes VBF or VBS, so the tail currents follow
the reference at every corner.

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
   * - GND
     - in
     - reference input of the second cell, 0 V
   * - VDD, VSS
     - supply
     - +vdd/2 and -vdd/2

The copies are counted in fingers of one mirror device: 12 for zc and x+,
4 for z and copy A (m = 3) and 1 for copy B (k = 1/12).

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
schematic VDTA draws 455.9 µA at the low-V_BS end and 261.3 µA at the high
end at tt, 27 °C, 1.8 V, the same as the extracted VDTA
(``signoff sim signoff/memcap.toml vdta_op --corner tt --at temp=27 --at
vdd=1.8``, with and without ``--schematic``). The lumped schematic drew
402.7 µA and 225.8 µA.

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

Results
-------

The figures below come from ``signoff run signoff/memcap.toml`` on
2026-12-24, on the extracted VDTA built by ``make`` from the committed sizes
(run A of the design review table). The bandwidth rows are judged at ss,
125 °C only.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - g_mF -3 dB (MHz)
     - 298.4
     - 313.7
     - 322.9
   * - g_mS -3 dB, low V_BS end (MHz)
     - 400.2
     - 443.0
     - 470.1
   * - g_mS -3 dB, high V_BS end (MHz)
     - 107.6
     - 108.4
     - 108.4
   * - g_mF (mS)
     - 0.614
     - 0.748
     - 0.853
   * - g_mS, low and high V_BS end (mS)
     - 0.652, 0.412
     - 0.858, 0.484
     - 1.026, 0.561

The testbench ``benches/gm_ac.sp`` holds every output at AC ground, drives
P for the first cell and Z for the second, and ``benches/gm_ac.tcl`` reads
the -3 dB point of each output against its value at 100 kHz. The figure of a
cell is the lowest over its two outputs that feed the loop (zc and z, or x+ and copy
A). Copy B only feeds C2, which integrates it, so its bandwidth is not
judged.

Open items of the VDTA, such as the supply current, the tuning ratio and the
output offsets, are listed in ``signoff/pending`` and in the design review
table.
