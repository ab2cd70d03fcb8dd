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
       ``bias.mirror_finger_ua``. A copy of it makes the NMOS bias VBN of the
       buffer and the servo.
   * - RESET
     - in
     - Asserted high (VDD). Ties C2 to the buffered V_BF0 and runs the fast
       integrator of the servo.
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

The servo has three parts:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Function
   * - Fast integrator
     - An OTA of two 1/4 µm NMOS inputs whose tail runs only while RESET is
       asserted. Its output reaches the held state through a transmission
       gate that opens at release. The gate opens rather than the tail alone
       because a tail switched off leaves the OTA's mirror node to settle
       for microseconds, which pushes charge into the held state.
   * - Proportional stage
     - A weak OTA (two long tail fingers in series) from V_C2 - V_BF0
       straight into Z, always on, so its 10 MHz ripple and its offset are
       the same before and after release. It is the servo's only action
       after release.
   * - Held state and output stage
     - Six 10 by 10 µm NMOS gate capacitors (about 5 pF) hold the state. Two
       diode-connected NMOS devices clamp it to within a threshold of VBM
       either way. A five-transistor OTA with a 28-finger tail (49 µA at
       tt) compares the state with VBM and drives Z, so the correction is
       bounded by its tail, the servo clamp of ``servo.clamp_ua``.

At release the integrator stops, so the servo's gain after release is that
of the proportional stage alone. Its gain and loop pole were not measured;
the results below show that it does not correct a drift of V_C2 within the
five periods of the figures.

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

One deck run holds two transients of 17.25 periods each. It takes 15.8 s
on the schematic VDTA and 32.4 s on the extracted VDTA (``signoff extract
signoff/memcap.toml vdta``, the same deck on one thread, tt, 27 °C,
1.8 V; run X). The sign-off runs the bench 90 times: at the 45 supply points,
once at each of the five corners for the pinch row, and for 40 Monte Carlo
samples. signoff does not take the pinch figures from the supply runs at
the same points. The whole memcap sign-off of run X took 16 min 32 s on
two cores (``taskset -c 0,1``), 16 min 29 s of it in the spec check with
every bench, against the budget of 25 minutes. That run came before the
tuning and agreement benches of run Y, which add five AC runs and five more
runs of the loop deck (about two minutes of one core); the sign-off was not
timed on two cores again. On the extracted VDTA the
loop bench alone would cost about 90 × 32 s, 24 minutes on two cores, so
once the memcap layout exists the acquisition must be shortened, which
needs a faster servo (Known limits).

Results
-------

Run X is ``signoff run signoff/memcap.toml`` on two cores. Of the 90 ends
of the 45 supply points, 31 settle and give a supply figure, and only 7
points settle at both ends, so the supply row has a figure at 7 of 45
points. Six ends latch with v_in at the half rail, all at the cold low-supply
points of sf and fs: sf, -40 °C, 1.62 V at both ends, and the high end at
sf, -40 °C, 1.8 V, at sf, 27 °C, 1.62 V, and at fs, -40 and 27 °C, 1.62 V.
The other voided ends drift by more than 1 mV a period after release (up to
22 mV at fs, -40 °C, 1.98 V, high end), from 50 to 1,100 nA of mean copy B
current.

.. list-table:: Corner points of the pinch row (run X)
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - Supply, low / high end (mA)
     - Pinch, low / high (%)
     - Peak v_in, low / high (V)
     - Copy B mean, low / high (nA)
     - V_C2 change, low / high (mV)
   * - tt
     - 0.739 / 0.431
     - 92.4 / 98.5
     - 0.351 / 0.272
     - 29 / -56
     - 0.81 / -1.13 (void)
   * - ss
     - 0.642 / 0.390
     - 96.1 / 99.4
     - 0.696 / 0.772
     - 6 / 56
     - 0.31 / 1.61 (void)
   * - ff
     - 0.775 / 0.488
     - 93.1 / 97.5
     - 0.348 / 0.216
     - 147 / -224
     - 3.45 (void) / -4.96 (void)
   * - sf
     - 0.751 / 0.455
     - 90.6 / 90.7
     - 0.687 / 0.510
     - -130 / -139
     - -3.15 (void) / -3.38 (void)
   * - fs
     - 0.730 / 0.396
     - 65.2 / 92.3
     - 0.494 / 0.368
     - -133 / -13
     - -3.02 (void) / 0.32

The figures of voided ends are read from the run folders with the
procedures of ``benches/loop.tcl``; signoff has no value there. No corner
settles at both ends, so the pinch row has no figure. Where an end settles
the pinch is 65 to 99 %, against 89 % from the bound of mobcap-sizer
architecture, section Physical bounds, at I_x,peak = 100 µA. Of the 40 Monte
Carlo samples at tt, 14 settle at both ends (pinch 77.8 to 98.7 %), and the
mean copy B current over all samples and ends has a median of 34 nA and a
largest magnitude of 1,439 nA.

The seven points with a value give 0.358 mA (ss, 27 °C, 1.62 V, high end)
to 0.774 mA (sf, 27 °C, 1.98 V, low end), which misses the 0.75 mA row.
Over every end that settles, the low-V_BS end draws 0.528 to 0.815 mA (15
ends) and the high end 0.358 to 0.477 mA (16 ends).

Supply budget
-------------

The worst supply point of the 45, with voided ends counted, is ff, 125 °C,
1.98 V at the low-V_BS end, where the rails carry 0.856 mA (the end does not
settle; its V_C2 moves 3.9 mV in the fifth period). ``doc/loop_branches.tcl``
splits the rail of every branch off through its own ammeter and runs the
loop bench's transient there; ``tests/memcap.test`` checks that its rails
equal the loop bench's supply figure at tt, 27 °C, 1.8 V.

.. csv-table:: Mean current of each branch over the fifth period, ff, 125 °C, 1.98 V, low-V_BS end (run X), against the 750 µA of the supply row
   :file: loop_branches.csv
   :header-rows: 1

The VDTA takes 803 µA of VDD there, 53 µA more than the whole supply row,
and 636 µA of it is in the mirrors and outputs. The servo's output stage
adds 42 µA (its tail of 28 fingers, bounded by the servo clamp), the bias,
buffer and proportional stage 11 µA. The budget of mobcap-sizer
architecture, section Budgets, leaves 60 µA for the RESET buffer, the servo
and the V_BS replica, which these parts meet, but the VDTA in the loop is
above its own 0.69 mA budget before they are added.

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

.. list-table:: Tuning on the memcap schematic (run Y)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - C_M, low V_BS (pF)
     - C_M, high V_BS (pF)
     - L removed (nH)
     - cm_ratio
   * - tt
     - 17.21
     - 53.06
     - 432.8
     - 3.083
   * - ss
     - 18.01
     - 53.25
     - 706.7
     - 2.957
   * - ff
     - 17.26
     - 50.48
     - 288.5
     - 2.925
   * - sf
     - 17.81
     - 52.20
     - 418.0
     - 2.931
   * - fs
     - 17.07
     - 52.55
     - 483.1
     - 3.079

The row (at least 2) is met on the schematic at every corner. The tool
predicts 3.47 from the ratio of the fitted g_mS at tt.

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

.. list-table:: Agreement on the memcap schematic (run Y; void: the loop bench gives no figure)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Low V_BS (%)
     - Eq. 11 alone, low (%)
     - High V_BS (%)
     - Eq. 11 alone, high (%)
   * - tt
     - 57.9
     - 61.0
     - 39.4 (void)
     - 41.8
   * - ss
     - 81.4
     - 83.4
     - 95.7 (void)
     - 96.0
   * - ff
     - 53.7 (void)
     - 54.2
     - 27.2 (void)
     - 31.0
   * - sf
     - 77.2 (void)
     - 79.3
     - 83.4 (void)
     - 84.2
   * - fs
     - 65.1 (void)
     - 67.6
     - 53.3
     - 53.2

Every figure misses the rows (20 % at tt, 35 % at the extremes), and only
the tt low end, the ss low end and the fs high end settle.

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

.. list-table:: Parts of the agreement error (run Y)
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
     - 57.9
     - 52.4
     - 3.4
     - 13.0
     - 20.9
     - 4.5
     - 21.0
     - 0.120 / 0.351
   * - tt, high
     - 39.4
     - 14.8
     - 34.8
     - 4.8
     - 10.1
     - 2.5
     - 8.8
     - 0.170 / 0.272
   * - ss, 125 °C, 1.62 V, low
     - 81.4
     - 21.1
     - 43.2
     - 41.3
     - 51.1
     - 4.0
     - 17.4
     - 0.100 / 0.696
   * - ss, 125 °C, 1.62 V, high
     - 95.7
     - 4.0
     - 53.0
     - 47.1
     - 64.1
     - 3.0
     - 7.4
     - 0.100 / 0.772

At tt the low end's error is mostly scale: the loop's C_M^-1, the
least-squares slope of v_c against q, is 0.051 /pF against 0.077 /pF
predicted at the origin, 34 % low. The z tracking of 4.5 % explains little
of it. The loop runs v_in to 0.35 V, three times the first cell's span, so
the compression of g_mF near the peaks of i_in, which the fit's small-signal
g_mF in v_c does not follow, is the likely source of both the scale part and
the rest. At the high end the quadrature part, 34.8 %, is four times what the
Z conductance of vdta_dc alone gives, so it comes from more than the
conductance of Z (the servo's proportional stage and output stage also sit
on Z in the loop, and vdta_dc holds them out). At ss, 125 °C, 1.62 V v_in
reaches 0.70 to 0.77 V, seven times the span, and the offset of -82 to
-87 mV and the distortion dominate: the first cell clips. These
attributions are read from the parts and the vdta_dc figures; no run
removed one mechanism at a time.

Known limits
------------

- The servo acquires slowly and with little damping at the hot and fast
  points. With a weak tie the loop from the servo to copy B's mean current
  and back through C2 is a double integrator, damped only by the tie and
  the loop's own dependence of copy B's mean on V_C2. With the tie of this
  design, 20 periods of acquisition at tt, 125 °C, 1.98 V and fs, 27 °C,
  1.98 V still leave copy B's mean swinging by 60 to 500 nA with a period of
  about 15 stimulus periods (scratch runs, not kept).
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
