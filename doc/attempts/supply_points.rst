Supply row: the points lost to the servo repair
===============================================

The servo repair of run AD (PMOS inputs on every servo stage, a stronger
proportional stage) moved six points of the specification's supply row
past 0.75 mA on the loop bench (Emulator in direct mode, section Results).
This note gives the analysis and the three attempts to win them back, and
two more points that a scratch bench of the same conditions, reading the
10th period after release, found past the row. All figures are the
larger of the mean VDD and VSS currents over the fifth period after
release at the low-V_BS end, from ``signoff sim signoff/memcap.toml loop
--schematic --samples 0`` at the point named (run AE of the design review
table).

Points
------

.. list-table:: Supply at the eight points, low-V_BS end (mA, run AE)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Point
     - Run AD's design
     - Committed
     - Attempt 1
     - Attempt 3
     - Buffer and proportional stage
     - Without them
   * - ff, -40 °C, 1.8 V
     - 0.7517
     - 0.7491
     - 0.7448
     - 0.7382
     - 0.0165
     - 0.7326
   * - ss, 27 °C, 1.98 V
     - 0.7576
     - 0.7534
     - 0.7485
     - 0.7425
     - 0.0176
     - 0.7358
   * - ff, 125 °C, 1.62 V
     - 0.7711
     - 0.7690
     - 0.7639
     - 0.7576
     - 0.0187
     - 0.7503
   * - tt, 125 °C, 1.8 V
     - 0.7771
     - 0.7742
     - 0.7692
     - 0.7622
     - 0.0187
     - 0.7555
   * - ff, 27 °C, 1.8 V
     - 0.7796
     - 0.7774
     - 0.7728
     - 0.7655
     - 0.0176
     - 0.7598
   * - tt, -40 °C, 1.98 V
     - 0.7821
     - 0.7780
     - 0.7737
     - 0.7667
     - 0.0168
     - 0.7612
   * - sf, 125 °C, 1.98 V
     - 0.7997
     - 0.7959
     - 0.7909
     - 0.7835
     - 0.0188
     - 0.7771
   * - ff, -40 °C, 1.98 V
     - 0.8183
     - 0.8155
     - 0.8115
     - 0.8031
     - 0.0171
     - 0.7984

"Run AD's design" is commit 216b596 run again in run AE. "Committed" is
the design with the four-finger proportional pair on a three-finger tail.
"Buffer and proportional stage" is the VDD current of the V_BF0 buffer and
of the proportional stage in the committed design, from ``tclsh
doc/loop_branches.tcl`` at the point, and "Without them" the committed
figure less that current. The last two points gave no figure on the loop
bench before the repair: at ebbd9e4 both voided by drift of V_C2 (1.0 and
3.4 mV in the fifth period), and at a809aad, the design of run AC,
sf, 125 °C, 1.98 V voided by drift and ff, -40 °C, 1.98 V read 0.795 mA.

Analysis
--------

The repair raised the supply in three places (``doc/loop_branches.tcl``
on both designs at tt, -40 °C, 1.98 V and ff, 27 °C, 1.8 V): the first
cell by 21 to 22 µA, because the servo now holds V_C2, the first cell's
tail gate, nearer V_BF0 while the input runs; the proportional stage by
6 µA; and the second cell's outputs by 3 to 6 µA. The V_BF0 buffer and the
servo's output stage did not change. The output stage's 28-finger tail
(43 to 49 µA at these points) is the clamp of ``servo.clamp_ua`` (50 µA
either way), which the rest-current row at Z depends on, so it is not a
free parameter. Six of the eight points stay past 0.75 mA with the buffer
and the proportional stage drawing nothing (last column); the first cell's
current with V_C2 at V_BF0 is then the only lever left, and attempt 3
measures it.

Attempt 1: less tail current in the buffer and the proportional stage
---------------------------------------------------------------------

The V_BF0 buffer's tail from 8 fingers to 3, with 4 pair fingers a side
in place of 2, and the proportional stage's tail from 6 fingers to 3,
with 4 pair fingers a side in place of 1, so that each keeps its g_m at
lower current (the proportional pair's g_m reads 38.8 µS a side at tt,
27 °C, 1.8 V, against 38.1 µS). The loop bench at the 45 points gives 7 to
10 µA less (column "Attempt 1"): ss, 27 °C, 1.98 V and ff, -40 °C, 1.8 V
meet the row. servo_margin_mismatch reads 30.0° at tt sample 7 (row: at
least 45°; 54.3° on run AD's design), so the attempt is not kept. Split
in two, the proportional stage alone gives 51.5° at sample 7, and the
buffer alone 42.8°. The proportional half is committed.

Attempt 2: the buffer's g_m and bandwidth kept at lower current
---------------------------------------------------------------

With the committed proportional stage, the buffer was run with 8 pair
fingers a side on 3 and on 4 tail fingers, with a 1/0.5 µm NMOS load on
3 and 4 tail fingers, and with 6 tail fingers and its own pair; and the
servo's output pair was lengthened to 1 µm or halved to 2 fingers a side,
which lowers the servo's crossover (60.3° at sample 7 alone). Sample 7
reads 38.9 to 43.5° with every buffer of fewer than 8 tail fingers, and
32.3 and 37.4° with the output pair changed as well, all below the
servo_margin_mismatch row. The buffer keeps its 8 fingers; the supply of
these runs was not measured, since none can be kept.

Attempt 3: the first cell's current with V_C2 at V_BF0
------------------------------------------------------

V_BF0 taken from a PMOS diode of the tail class at 1.6 µA, 8.6 % below
``bias.vbf0_finger_ua``, so that the first cell's tail carries 8.6 % less
at the operating point; the mirror bias VBM stays at 1.75 µA. Made with
an NMOS ratio of 11 sink fingers against a 12-finger VBN diode, V_BF0 fell
by 17 mV instead of rising (0.102 V against 0.119 V at tt, 27 °C, 1.8 V:
the sinks' drains sit near 1 V against 0.49 V on their diode in weak
inversion) and the supply rose by 2 to 54 µA against attempt 1. Fed from a 1.6 µA bench
source into its own diode on a scratch copy, it gives 8 to 14 µA less
than the committed design (column "Attempt 3"): ss, 27 °C, 1.98 V meets
the row, the other six do not. A kept version needs a design input of
1.6 µA, the fit and the prediction redone at the new V_BF0 and a
ratioed bias that holds its ratio, and it would still leave six points
past the row, so it is not kept.

Result
------

The committed design meets the row again at ff, -40 °C, 1.8 V (0.7491 mA)
and misses it at the seven other points; their best figures are those of
attempt 3 and, of the designs that keep every servo row, those of the
committed column. They are listed as unmet in ``signoff/pending``
(supply_current/schematic) and in Emulator in direct mode, section
Results.
