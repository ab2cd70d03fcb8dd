Emulator in direct mode
=======================

The emulator top ``memcap`` wraps the VDTA in the direct-mode connection of
mobcap-sizer architecture, section Topology, with C1, C2, a RESET tie of C2
and the Z servo. ``bin/mobcap-sizer write`` writes it to
``netlist/memcap.spice`` from the VDTA sizes (``design/memcap/sizes.tcl``)
and the sizes of the devices around the VDTA
(``design/memcap/emulator.tcl``, hand-written). Every element is a kit
device, so the block holds no ideal element. It has no layout yet, so
``signoff/memcap.toml`` lists it with ``layout = ""`` and its rows are
judged on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - IN
     - inout
     - The memcapacitor terminal, referred to GND.
   * - VBS
     - in
     - Tuning current, drawn from the pin into the bench's sink. It flows
       through a diode-connected finger of the tail class, whose gate is the
       second cell's tail gate. The bench draws 3 µA at the low-V_BS end and
       0.5 µA at the high end (``bias.vbs_finger_ua``).
   * - IBIAS
     - in
     - Bias current, 1.75 µA drawn from the pin. Its diode is VBM, the mirror
       bias of the VDTA, and V_BF0, since ``bias.vbf0_finger_ua`` equals
       ``bias.mirror_finger_ua``. A copy of it makes the NMOS bias VBN,
       and a copy of VBN the PMOS bias VBP of the tails of the buffer and
       of the servo's three stages.
   * - RESET
     - in
     - Asserted high (VDD). Released at VSS. A low level at GND (0 V) still
       reads as asserted. Ties C2 to the buffered V_BF0 and runs the fast
       integrator of the servo. After power-up, hold it for at least 25 µs
       before release: the rows of the reset bench hold with that hold at
       the five corners and at the 45 supply and temperature points
       (section The reset bench).
   * - GND, VDD, VSS
     - supply
     - 0 V and ±vdd/2.

MODE and HOLD are not built. The block is direct mode only, and copy B
drives C2 without a switch.

Connections
-----------

p, zc and x+ are on IN, N is on GND, z and copy A are on Z, and copy B is on
C2, which is also the first cell's tail gate. C1 and C2 are each four
``cap_mim_m3_1`` units of 24.9 µm by 24.9 µm, 5.03 pF from the kit's
typical MiM constants. ``write`` stops when the drawn capacitance is more
than 1 % from ``stimulus.c1_pf`` or ``stimulus.c2_pf``.

RESET and the Z servo
---------------------

The servo's error signal is copy B's own current, read on C2. While RESET
is asserted, C2 is tied through a transmission gate and an ``xhigh_po``
resistor of 10 µm (73.5 kΩ in ngspice at every corner, since no corner
sets the resistors) to the output of a unity-gain buffer of VBM, so the
mean copy B current flows through the tie. The servo
compares V_C2 with the buffer's output, that is, across the tie, so the
buffer's offset does not enter its error. After release, C2 integrates copy
B alone, and V_C2 - V_BF0 is the integral of copy B's current.

The servo has three parts, and the buffer drives the tie:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Function
   * - V_BF0 buffer
     - A five-transistor OTA in unity gain with PMOS inputs and an 8-finger
       tail from VDD (14 µA), more than the tie draws with C2 at either rail
       ((V_BF0 + vdd/2)/R_tie = 13.7 µA at 1.98 V), and an output
       resistance small beside the tie's. VBM is a PMOS diode below VDD, so
       a PMOS tail above a PMOS pair keeps its headroom where VBM falls
       towards VSS (-0.15 V at ss, -40 °C, 1.62 V). The PMOS tails take
       their bias from VBP, a wide PMOS diode fed by an NMOS copy of VBN.
   * - Fast integrator
     - An OTA with PMOS inputs (2/2 µm, in weak inversion) and a two-finger
       tail from VDD (0.24 µA at tt) that runs only while RESET is
       asserted, so its g_m is low (1.9 µS a side at tt, 2.2 µS at ss,
       -40 °C, 1.62 V) and PMOS inputs keep it working where C2 falls
       towards VSS. Its output reaches
       the held state through a transmission gate that opens at release.
       The gate opens rather than the tail alone because a tail switched
       off leaves the OTA's mirror node to settle for microseconds, which
       pushes charge into the held state.
   * - Proportional stage
     - An OTA with PMOS inputs (four 4/1 µm fingers a side) and a
       three-finger tail from VDD (about 5 µA), from V_C2 - V_BF0 straight
       into Z, always on, so its 10 MHz ripple and its offset are the same
       before and after release. It is the servo's only action after
       release. Its g_m, 39 µS a side at tt, keeps the loop from Z through
       C2 back to Z of one sign over mismatch (below); PMOS inputs keep it
       working where C2 falls towards VSS.
   * - Held state and output stage
     - Six 10 by 10 µm NMOS gate capacitors to VSS and six PMOS gate
       capacitors to VDD (about 10.5 pF) hold the state, so that a power-up
       leaves it near mid-rail. Two diode-connected NMOS devices clamp it
       to within a threshold of VBM either way. A five-transistor OTA with
       PMOS inputs and a 28-finger tail from VDD (49 µA at tt) compares the
       state with VBM and drives Z, so the correction is bounded by its
       tail, the servo clamp of ``servo.clamp_ua``.

With RESET asserted the loop runs from the held state through the output
stage to Z, through copy B to C2 (the tie and C2 make a pole near
1/(2π R_tie C2) = 433 kHz), and through the fast integrator back to the
held state. The integrator's small g_m and the held state's capacitance
put its crossover at 85 to 167 kHz over the 45 supply and temperature
points, below that pole, and the phase margin is 81.4 to 86.1° there; over
40 tt samples it is 51.5 to 87.6°, and over the 10 samples at ss, -40 °C,
1.62 V 52.0 to 86.7° (servo bench, run AE). At release the
integrator stops, so the servo's gain after release is that of the
proportional stage alone; its loop after release was not measured.

The sign of that loop rests on a second, inner loop from Z through C2 back
to Z. Copy B and the tie turn a rise of V_Z into a fall of V_C2 about seven
times as large (at 100 Hz, tt), and C2, the first cell's tail gate, sets
the tail current whose mismatch offsets reach Z. With Z held at AC ground
and the held state frozen, the current that the VDTA alone drives into Z
for 1 V on C2 reads -22.6 to +24.9 µA/V over the 40 tt samples of the
servo bench, the proportional stage adds +24.4 to +45.2 µA/V, and the sum
reads +4.6 to +67.4 µA/V, least in sample 7, whose margin is the least
(run AE, at 100 Hz on scratch copies of the servo bench's runs, low-V_BS
end). The NMOS proportional stage of run AC gave 6.0 to 7.0 µA/V, and the
sum was negative in four of six samples probed (run AD). Where the sum is
negative the inner loop's gain passes one and reverses the sign of Z
against the output stage, and the servo pushes the wrong way: its loop
gain's phase at 100 Hz read +104 to +133° instead of 0 to -90°. The servo
now holds C2 nearer V_BF0 while the input runs, which costs supply: at tt,
27 °C, 1.8 V the loop bench's low end holds a mean V_C2 of 137 mV under
RESET and in the fifth period, against 157 and 166 mV with the servo of
run AC (V_BF0 is 114 mV), and draws 0.735 mA against 0.704 mA (runs AE
and AC); on the design of run AD, whose proportional stage drew 3 µA more,
the first cell took 24 µA of the difference (``doc/loop_branches.tcl tt
27 1.8 low`` on both designs, run AD).

The servo bench
---------------

``benches/servo.tcl`` is a command bench. It copies the netlist that
signoff gives into the run folder with the loop broken at the gate of the
output stage: the gates of the output stage's fingers on the held state S
move to a new net SX, joined to S by 1 GH (closed at the operating point,
open at the frequencies read) and driven through 1 F from an AC source.
These two elements are in the bench's copy only. It runs
``benches/servo.sp`` there, with RESET asserted, IN driven by a current
source as in the loop bench, and both V_BS ends, and reads
T = -v(S)/v(SX) from 100 Hz to 100 MHz. The phase margin is 180° plus the
phase of T where |T| passes through 1, the least over every such crossing;
it prints ``pm_low_deg``, ``pm_high_deg``, the crossovers ``fc_low_khz``
and ``fc_high_khz``, and ``pm_deg``, the smaller margin. A loop whose phase
at 100 Hz lies more than 45° outside 0 to -90° does not oppose a slow
error (an operating point where the servo is cut off or latched) and gives
no figure, nor does a loop with no crossover. The project's rows
``servo_margin`` (at the 45 points) and ``servo_margin_mismatch`` (40 tt
samples) ask for at least 45°. ``tests/servo.test`` checks the margin
against hand values (one integrator and one pole at its unity frequency,
51.83°; three poles, past -180°) and runs the bench's command on an ideal
stand-in (``tests/cases/servo_ideal.spice``) against the same 51.83°.

The reset bench
---------------

``benches/reset.sp`` powers the memcap top up as it is used: the rails
ramp from 0 over 1 µs, the IBIAS and V_BS sinks follow the ramp, RESET
follows VDD through 2 kΩ and is held for 25 µs after the ramp, and IN is
loaded by 1 MΩ and 0.5 pF. A 20 µA cosine at 10 MHz starts 5.25 periods
before release, its amplitude rising over three periods as in the loop
bench, and RESET falls to VSS at a peak of q. One instance runs for each
V_BS end. ``benches/reset.tcl`` prints, for each end, the peak-to-peak
V_C2 over the last 2 µs before the input starts (``c2_ripple_*_mv``), the
mean V_C2 - V_BF0 there (``vc2_offset_*_mv``), and C_M from the phasors at
10 MHz of v_in and the pin current over the first three periods after
release, with L of the committed fit removed as the tuning bench does
(``cm_*_pf``); then ``c2_ripple_mv``, ``vc2_offset_mv`` (the larger
magnitude) and ``cm_ratio``. The rows ``reset_ripple`` (at most 1 mV) and
``tuning_reset`` (at least 2, the tuning row read as the chip is used)
hold them at the five corners, and ``reset_state_mismatch`` holds
``vc2_offset_mv`` to at most 20 mV over 10 samples at ss, -40 °C, 1.62 V,
the crossing where VBM sits lowest (-0.149 V) and where a power-up once
left C2 held near VSS (section RESET and the Z servo gives the loop that
now prevents it). The transient steps at most 5 ns; at tt the ratio read
3.165 against 3.163 with 1 ns steps on the design of run AD.

.. list-table:: Reset bench at the five corners against the RESET hold (run AE; the bench holds 25 µs)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Hold (µs)
     - c2_ripple_mv, least to largest corner
     - Largest corner
     - cm_ratio
   * - 10
     - 6.6 to 272 (four corners)
     - fs
     - 2.87 to 3.15 (four corners)
   * - 15
     - 0.22 to 235
     - ff
     - 3.01 to 3.17
   * - 20
     - 0.008 to 0.30
     - ff
     - 3.01 to 3.17
   * - 25
     - 0.0003 to 0.0014
     - ff
     - 3.01 to 3.17
   * - 30
     - 0.00001 to 0.00005
     - sf
     - 3.01 to 3.17

The tuning ratio stays above 2 at every hold run where C_M reads a figure,
but C2 is still slewing towards V_BF0 at the shorter holds: at 10 µs ff
gives no C_M (the reactance less ωL changes sign). C2 rests within the
1 mV of the reset_ripple row from 20 µs on, the least of the holds run;
the RESET row of the port table keeps 25 µs, the hold of the bench and of
every row below. With the 25 µs hold at the five corners |V_C2 - V_BF0|
reads 3.4 to 8.0 mV, the offset of the integrator's input stage. At all 45
supply and temperature points, C2 rests within 0.096 mV peak to peak,
|V_C2 - V_BF0| is at most 11.4 mV (both at ff, 125 °C, 1.98 V) and the ratio
reads 2.30 to 3.25 (run AE); the design of run AC, with NMOS inputs on the
integrator and the proportional stage, swung 2.8 to 227 mV at 6 points, all
at 125 °C (fs, 1.98 V the largest; run AD). Over the 10 samples of the
reset_state_mismatch row |V_C2 - V_BF0| reads 2.9 to 16.8 mV, the larger of
the two V_BS ends (run AE; 2.5 to 11.4 mV with the six-finger proportional
stage of run AD). Scratch decks of the reset bench with a 1 ns ramp and a
30 µs hold, started with S at VDD, with S at VSS, with Z at VSS, with C2 at
VDD and Z at VSS, and with C2 at VSS, reached one end state for every start
(|V_C2 - V_BF0| at most 11.4 mV at 30 µs, where the input has begun) at tt,
27 °C, 1.8 V, at ss and sf, -40 °C, 1.62 V and at ff, 125 °C, 1.98 V (run
AE). On a scratch copy that kept NMOS inputs on the
integrator, S started at VDD at ss, -40 °C, 1.62 V stayed at its clamp
with C2 at -0.75 V.
With the servo before the damping of run AA (same bench at 25 µs) C2 swung
697 mV peak to peak at fs and the ratio read 1.81 at tt.

``tests/reset.test`` checks the figures on written data against hand
values and runs the deck on an ideal stand-in
(``tests/cases/reset_ideal.spice``: 0.6 mV ripple, 2 mV offset, 10 pF).

The loop bench
--------------

``benches/loop.sp`` runs the memcap top at one corner, temperature and
supply, and steps both ends of the V_BS range inside its control script,
one transient each. The input current is a 200 µA cosine at 10 MHz whose
amplitude rises as a raised cosine over the first three periods; the
current is written as the derivative of q = e(t) (I_m/ω) sin ωt, so that q
stays zero-mean from the start. RESET is held for 12 periods and falls at a
peak of q, and five periods follow. ``benches/loop.tcl`` reads the two data
files and prints, for each end:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - ``supply_ma``
     - The larger of the mean VDD and VSS currents over the fifth period.
       The bench's IBIAS and V_BS sinks return to VSS, so both rails carry
       them. Judged by the specification's supply row.
   * - ``pinch_pct``
     - |v_in| at the two zero crossings of q in the fifth period, the
       larger one, over the peak |v_in| in that period. q is the integral of
       the input current from t = 0. Judged by the pinch rows.
   * - ``vin_peak_low_v``, ``vin_peak_high_v``
     - Peak |v_in| in the fifth period.
   * - ``copyb_mean_low_na``, ``copyb_mean_high_na``
     - Mean copy B current in the fifth period, C2 times the change of V_C2
       over it, with C2 the design input of 5 pF.
   * - ``vc2_change_low_mv``, ``vc2_change_high_mv``
     - Mean V_C2 over the fifth period less that over the fourth.

An end whose ``vc2_change`` exceeds 1 mV, or whose |v_in| reaches the half
rail after release (latched), gives no ``supply_ma`` or ``pinch_pct``. The
script still prints that end's other figures and every figure of the other
end, names the voided end and exits 1, so that signoff counts the run as
giving no value. Every Monte Carlo sample therefore prints its mean copy B
current and V_C2 change. To see one point:

.. code-block:: sh

   signoff sim signoff/memcap.toml loop --schematic --corner tt --at temp=27 --at vdd=1.8

``tests/memcap.test`` runs the bench on an ideal stand-in
(``tests/cases/memcap_ideal.spice``, g_mF = g_mS = 1 mS and a 0.5 mA load
between the rails). It gives pinch 68.59 % against 68.59 % by hand
(I_m/sqrt(I_m² + I_x,peak²) with I_x,peak = g_mS I_m/(ω m C1)), and supply
0.50475 and 0.50225 mA against 0.5 mA plus the IBIAS and V_BS currents of
each end.

Time
----

One loop deck run holds two transients of 17.25 periods each. It takes
15.8 s on the schematic VDTA and 32.4 s on the extracted VDTA (``signoff
extract signoff/memcap.toml vdta``, the same deck on one thread, tt,
27 °C, 1.8 V; run X). The sign-off runs the bench 90 times: at the 45
supply points, once at each of the five corners for the pinch row, and for
40 Monte Carlo samples. signoff does not take the pinch figures from the
supply runs at the same points. The whole memcap sign-off of run X took
16 min 32 s on two cores (``taskset -c 0,1``), against the budget of 25
minutes. That run came before the tuning and agreement benches of run Y
(five AC runs and five more runs of the loop deck) and the servo and reset
benches of runs AA and AB (85 AC runs of a few seconds each, and 15 reset
runs of 100 to 160 s each on a loaded machine); the sign-off was not timed
on two cores again. On the extracted VDTA the loop bench alone would cost about
90 × 32 s, 24 minutes on two cores, so once the memcap layout exists the
acquisition must be shortened.

Results
-------

Run AE is ``signoff sim signoff/memcap.toml loop`` at the 45 supply points
and at the 40 tt samples. Of the 90 ends of the 45 supply points, 83 settle
and give a supply figure, and 41 points settle at both ends, so the supply
row has a figure at 41 of 45 points. The seven other ends latch with v_in
at the half rail after release: both ends at sf, -40 °C, 1.62 and 1.8 V and
at sf, 27 °C, 1.62 V, and the high end at ss, -40 °C, 1.62 V. No end voids
by drift alone.

The servo repair of run AD moved six points that met the 0.75 mA row in run
AC past it, since the servo now holds C2 nearer V_BF0 while the input runs
(section RESET and the Z servo). The proportional stage now draws about
half the tail current for the same g_m, which wins back ff, -40 °C, 1.8 V
(0.749 mA). The other five stay unmet, with the committed figure and the
best figure of three attempts (``doc/attempts/supply_points.rst``): ff, 125
°C, 1.62 V (0.769; 0.758 mA), ff, 27 °C, 1.8 V (0.777; 0.766), ss, 27 °C,
1.98 V (0.753; 0.742), tt, -40 °C, 1.98 V (0.778; 0.767) and tt, 125 °C,
1.8 V (0.774; 0.762). A scratch bench reading the 10th period after release
named two more, sf, 125 °C, 1.98 V (0.796; 0.784) and ff, -40 °C, 1.98 V
(0.816; 0.803); on the loop bench both voided by drift before the servo was
damped, and the second read 0.795 mA in run AC. Six of these seven would
miss the row with the buffer and the proportional stage drawing nothing;
attempt 1 won ss, 27 °C, 1.98 V by cutting the buffer's tail, which took
the servo's phase margin in one tt sample to 30.0°, and attempt 3, a V_BF0
at 8.6 % less finger current, needs a new design input and the fit redone.

.. list-table:: Corner points of the pinch row (run AE)
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - Supply, low / high end (mA)
     - Pinch, low / high (%)
     - Peak v_in, low / high (V)
     - Copy B mean, low / high (nA)
     - V_C2 change, low / high (mV)
   * - tt
     - 0.735 / 0.443
     - 93.2 / 98.5
     - 0.381 / 0.276
     - 1 / -8
     - -0.03 / -0.22
   * - ss
     - 0.687 / 0.432
     - 95.1 / 99.0
     - 0.687 / 0.751
     - 0 / 12
     - 0.03 / 0.32
   * - ff
     - 0.816 / 0.481
     - 93.5 / 97.5
     - 0.349 / 0.233
     - 1 / -3
     - 0.00 / -0.18
   * - sf
     - 0.639 / 0.409
     - 96.9 / 89.5
     - 0.784 / 0.746
     - -2 / -14
     - -0.09 / -0.36
   * - fs
     - 0.765 / 0.459
     - 62.4 / 98.5
     - 0.520 / 0.274
     - 0 / -4
     - -0.01 / -0.06

All five corners settle at both ends and give pinch figures of 98.5 (tt),
99.0 (ss), 97.5 (ff), 96.9 (sf) and 98.5 % (fs), the larger end, against
89 % from the bound of mobcap-sizer architecture, section Physical bounds,
at I_x,peak = 100 µA. All 40 Monte Carlo samples at tt settle at both ends
(pinch 96.4 to 99.3 %), and the mean copy B current over all samples and
ends has a median magnitude of 2.4 nA and a largest of 22.0 nA.

The 41 points with a value give 0.628 mA (ss, 27 °C, 1.62 V) to 0.886 mA
(ff, 125 °C, 1.98 V); 22 of them meet the 0.75 mA row. Over the points that
settle at both ends, the low-V_BS end draws 0.628 to 0.886 mA and the high
end 0.396 to 0.540 mA.

Supply budget
-------------

The worst supply point of the 45 is ff, 125 °C, 1.98 V at the low-V_BS
end, where the rails carry 0.886 mA against 0.888 mA in run AD (the end
settles; its V_C2 moves 0.04 mV in the fifth period). ``doc/loop_branches.tcl``
splits the rail of every branch off through its own ammeter and runs the
loop bench's transient there; ``tests/memcap.test`` checks that its rails
equal the loop bench's supply figure at tt, 27 °C, 1.8 V.

.. csv-table:: Mean current of each branch over the fifth period, ff, 125 °C, 1.98 V, low-V_BS end (run AE), against the 750 µA of the supply row
   :file: loop_branches.csv
   :header-rows: 1

The VDTA takes 806 µA of VDD there, 56 µA more than the whole supply row,
and 640 µA of it is in the mirrors and outputs. The servo's output stage
adds 52 µA (its tail of 28 fingers, bounded by the servo clamp), the V_BF0
buffer 14 µA (its 8-finger tail), and the bias and proportional stage
15 µA. The budget of mobcap-sizer architecture, section Budgets, leaves
60 µA for the RESET buffer, the servo and the V_BS replica; these parts
take 80 µA here, and the VDTA in the loop is above its own 0.69 mA budget
before they are added. The buffer keeps its 8-finger tail: tails of 3, 4
and 6 fingers, with wider pairs or a shorter load to hold its g_m,
lowered the servo's phase margin in tt sample 7 to 30.0 to 43.5°, below
the servo_margin_mismatch row (``doc/attempts/supply_points.rst``, run
AE).

Tuning
------

``benches/tuning.sp`` holds RESET asserted, so that C2 sits at V_BF0,
drives a small AC current into IN at the stimulus frequency at each end of
the V_BS range, and writes the input impedance. ``benches/tuning.tcl``
reads C_M from its imaginary part, R + j(ωL - 1/(ωC_M)), after removing the
first cell's series inductance L = 1/(2π f_p g_mF) at V_BF0 from the
committed fit of the corner (``fp_mhz`` of ``design/memcap/fit.csv``). It
prints ``cm_low_pf``, ``cm_high_pf``, the resistances, ``l_nh`` and
``cm_ratio``, the high-V_BS C_M over the low. On the ideal Eq. 3 stand-in
with one pole at 100 MHz (``tests/cases/eq3_memcap.spice``), C_M reads
57.45 pF at both ends against m C1 g_mF/g_mS = 57.45 pF; with L left in it
reads 71.9 pF.

.. list-table:: Tuning on the memcap schematic (run AE): the AC figures of the tuning bench, and the ratio of the reset bench after a power-up and a 25 µs RESET hold
   :header-rows: 1
   :widths: 12 18 18 16 18 18

   * - Corner
     - C_M, low V_BS (pF)
     - C_M, high V_BS (pF)
     - L removed (nH)
     - cm_ratio
     - cm_ratio after reset
   * - tt
     - 16.53
     - 52.22
     - 432.8
     - 3.160
     - 3.169
   * - ss
     - 17.47
     - 52.54
     - 706.7
     - 3.007
     - 3.014
   * - ff
     - 16.43
     - 49.61
     - 288.5
     - 3.020
     - 3.029
   * - sf
     - 17.11
     - 51.29
     - 418.0
     - 2.997
     - 3.007
   * - fs
     - 16.45
     - 51.89
     - 483.1
     - 3.154
     - 3.160

The row (at least 2) is met on the schematic at every corner, both about
the operating point, which the servo now holds (its phase margin is above
45° at the five corners), and read in transient after a power-up and a held
RESET. The tool predicts 3.47 from the ratio of the fitted g_mS at tt.

The first cell's pole
---------------------

``mobcap-sizer fit`` measures the input port of the VDTA at the stimulus
frequency in the direct-mode wiring (p, zc and x+ on IN, Z and copy B held
at ground, the tail at V_BF0), where its impedance is R + jωL with
R = 1/g_mF. It writes ``rport_ohm`` and ``fp_mhz`` = f R/X to the fit. The
input capacitance of the port is inside X, so f_p is the pole that the loop
sees, 400 to 583 MHz over the five corners of the schematic. The prediction
writes L at V_BF0 (``l_origin_nh``) and C_M^-1 at the origin less ω²L
(``cminv_l_origin_per_pf``) beside Eq. 11's own figure. The fit is taken on
the schematic VDTA, as the emulator's rows are, and not on the extracted
one.

Agreement
---------

``benches/agreement.tcl`` is a command bench. It runs the loop bench's deck
on the netlist that signoff gives and reads the same two data files. For
each end it forms v_c = v_in - i_in/g_mF, with g_mF from the committed fit
at the simulated V_C2, and compares it over the fifth period with the
prediction from the committed fit, C_M^-1(σ) q, σ integrated from release
and q from the start. The series term R + jωL of the first cell acts on the
input current and on x+ alike, as the poles of Eq. 14 of the reference do.
On i_in it adds -ω²L q, and on x+ = g_mF C_M^-1 q it adds L g_mF C_M^-1 i_in,
so the prediction carries both. The figure is
``rms_err_pct`` = 100 rms(v_c - prediction)/rms(v_c), and the bench also
prints the same error with Eq. 11 alone (``rms_eq11_*_pct``) and the parts
below. An end that the loop bench voids gives no ``rms_err_pct``.

On the ideal Eq. 3 stand-in the error is 0.015 % without a pole. With one
pole at 100 MHz (g_mF = 1.8 mS, g_mS = 0.47 mS) Eq. 11 alone leaves 27.9 %
and the prediction with the pole carried 0.97 % (``tests/agreement.test``).

.. list-table:: Agreement on the memcap schematic (run AE; void: the loop bench gives no figure)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Low V_BS (%)
     - Eq. 11 alone, low (%)
     - High V_BS (%)
     - Eq. 11 alone, high (%)
   * - tt
     - 46.2
     - 48.3
     - 37.5
     - 39.2
   * - ss
     - 81.6
     - 83.7
     - 95.4
     - 95.7
   * - ff
     - 50.5
     - 51.7
     - 21.7
     - 23.3
   * - sf
     - 54.2
     - 55.8
     - 89.7
     - 89.9
   * - fs
     - 65.4
     - 67.8
     - 34.1
     - 38.1

Every figure but ff's high end (21.7 %) misses the rows (20 % at tt, 35 %
at the extremes). Both ends settle at every corner.

Parts of the agreement error
----------------------------

The error of each end is fitted by least squares as a q + b i_in + c over
the fifth period. The part in a q is a C_M^-1 off by a factor, the part in
b i_in a resistive term left in v_c, c an offset, and the rest the
distortion within the period. The parts add up in squares to the error.
The right-hand columns come from the vdta_dc bench at the same point (run
Y): the tracking of z against zc/m, the real admittance of Z at 10 MHz as a
share of ωC1 (the quadrature part that it alone would give), and the first
cell's span against the peak of v_in in the loop bench.

.. list-table:: Parts of the agreement error (run AE; the vdta_dc columns from run Y, on the same VDTA)
   :header-rows: 1
   :widths: 14 9 9 9 9 9 12 14 15

   * - Point, end
     - Error (%)
     - Scale (%)
     - Quadrature (%)
     - Offset (%)
     - Rest (%)
     - z_track_pct
     - G_z/(ωC1) (%)
     - span_F / peak v_in (V)
   * - tt, low
     - 46.2
     - 36.6
     - 5.8
     - 19.7
     - 19.5
     - 4.5
     - 21.0
     - 0.120 / 0.381
   * - tt, high
     - 37.5
     - 11.5
     - 33.9
     - 2.9
     - 10.6
     - 2.5
     - 8.8
     - 0.170 / 0.276
   * - ss, 125 °C, 1.62 V, low
     - 81.6
     - 21.9
     - 45.6
     - 39.1
     - 50.7
     - 4.0
     - 17.4
     - 0.100 / 0.687
   * - ss, 125 °C, 1.62 V, high
     - 95.4
     - 3.2
     - 53.2
     - 44.8
     - 65.2
     - 3.0
     - 7.4
     - 0.100 / 0.751

At tt the low end's error is mostly scale (36.6 %), with an offset part of
19.7 %. The z tracking of 4.5 % explains little of it. The loop runs v_in
to 0.38 V, three times the first cell's span, so the compression of g_mF
near the peaks of i_in, which the fit's small-signal g_mF in v_c does not
follow, is the likely source of the scale part and the rest. At the high
end the quadrature part, 33.9 %, is four times what the Z conductance of
vdta_dc alone gives, so it comes from more than the conductance of Z (the
servo's proportional stage and output stage also sit on Z in the loop, and
vdta_dc holds them out). At ss, 125 °C, 1.62 V v_in reaches 0.69 to
0.75 V, seven times the span, and the quadrature, offset and distortion
parts dominate: the first cell clips. These attributions are read from the
parts and the vdta_dc figures; no run removed one mechanism at a time.

Known limits
------------

- The sign of the servo's loop with RESET asserted rests on the
  proportional stage's g_m exceeding the current that the VDTA drives into
  Z from C2, which mismatch moves either way (section RESET and the Z
  servo). Over 40 tt samples the least sum is +4.6 µA/V against
  -22.6 µA/V from the VDTA alone; the margin is held over those samples
  (51.5° the least) and 10 samples at ss, -40 °C, 1.62 V (52.0°), and no
  Monte Carlo was run at the other corners (run AE).
- The rest state with RESET asserted was reached in every run made: the
  reset bench at the 45 supply and temperature points, its 10 samples at
  ss, -40 °C, 1.62 V, and five starting states at four crossings on
  scratch decks (section The reset bench). These runs use the schematic
  VDTA and a 1 µs supply ramp; the extracted VDTA, a 10 ns ramp and
  Monte Carlo at the other corners were not run.
- The loop itself drifts after release where the servo is ideal. A
  scratch copy of ``tests/cases/vdta_loop.sp`` (not kept) with the
  ideal servo of that case (copy B's current averaged over one period,
  proportional and integral paths), the tie of 300 kΩ, the same rising
  input and 12 periods of acquisition still moved the mean V_C2 by 1.4 to
  3.8 mV in the fifth period at three of the eight ends run (tt, 27 °C,
  1.8 V at both ends and tt, 125 °C, 1.98 V at the high end; ff, -40 °C,
  1.98 V and fs, 27 °C, 1.98 V settled). A better servo alone therefore cannot settle
  every point; the swing of V_C2 and g_mF after release is part 4's.
- A stronger tie damps the acquisition but carries part of the 10 MHz
  current of copy B, so V_C2 swings less under RESET than after release,
  and the rectified mean of copy B changes at release. A weaker tie (up to
  737 kΩ was tried) keeps the waveform but acquires more slowly.
- Offsets: after release the servo holds V_C2 at V_BF0 plus the offset of
  its input stage, and the mean copy B current at release is that offset
  over the tie resistance. The Monte Carlo samples show it together with
  the drift above.
