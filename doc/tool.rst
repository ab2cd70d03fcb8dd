Fit, prediction and size step
=============================

mobcap-sizer fits the design equations of the reference paper ("Electronically
Adjustable Grounded Memcapacitor Emulator Based on Single Active Component
with Variable Switching Mechanism", Sections 2 and 3) to ngspice operating
points of the VDTA at each corner, and predicts the emulator's inverse
memcapacitance from them. The first cell's PMOS tails set g_mF and the
second cell's set g_mS, so both follow Eq. 4 in its PMOS form:

- g_mF = K_F (V_DD - V_BF - \|V_Tp,F\|)
- g_mS = K_S (V_DD - V_BS - \|V_Tp,S\|)

V_DD is the upper rail, +vdd/2 about ground. In direct mode, with z and copy
A scaled by 1/m and copy B by k, the port follows
v_in = i_in/g_mF + C_M^-1 q with

- v_z = q/(m_eff C1)
- V_C2 = V_BF0 - k_eff g_mS sigma/(m_eff C1 C2)
- C_M^-1 = g_mS/(m_eff C1 g_mF(V_C2))

which is Eq. 11 in the Eq. 13 form. The effective ratios carry the tracking
that the fit measures: m_eff = m/beta_F and k_eff = k beta_B. In inverting
mode the sign of C_M^-1 turns.

Running the steps
-----------------

``make`` runs both steps on the netlist it has just written, into
``build/written/design/memcap/``, and the sign-off compares the results with
the committed files. After you change the sizes, rewrite the committed files
with ``make write``, or run the steps alone::

    tclsh bin/mobcap-sizer fit
    tclsh bin/mobcap-sizer predict

``fit`` runs one ngspice process for each corner of the locked limits (the
corner's process, supply and temperature are read from
``signoff/memcap.limits.toml``), each with one thread and its own run folder
under ``build/fit/``, as many at once as ``--jobs`` allows. It prints a line
as each corner finishes. The five corners take 15.4 to 18.7 s with five runs
at once and 55.2 to 61.4 s one after another, ratios of 3.1 to 4.0 over
three pairs of runs on an idle machine with 8 cores (run T below).

To fit the extracted VDTA instead, extract it and give the netlist with a
folder of its own, so that the committed fit stays the schematic's::

    signoff extract signoff/memcap.toml vdta
    tclsh bin/mobcap-sizer fit --netlist build/extracted/vdta.spice --out build/fit_extracted

``predict`` takes about a second. With ``--frequency F`` (MHz) or ``--c1 C``
(pF) it predicts another point, prints the table and writes nothing::

    tclsh bin/mobcap-sizer predict --frequency 30

Either step that fails (a missing or garbled input, ngspice missing or
failing, a point that comes back missing or not a number, a fit that does not
fall with its gate voltage) prints the reason, exits 1 and leaves the
committed files as they were.

What the fit measures
---------------------

At each corner the deck makes V_BF0, both V_BS ends and the mirror bias from
replica fingers fed by the currents of ``spec/memcap.toml``, exactly as the
benches do. It then takes the small-signal transconductances at 100 kHz with
every output at ground:

- g_mF from zc, and z, with P driven, at V_BF from V_BF0 - 0.15 V to
  V_BF0 + 0.15 V in 7 points. This covers the V_C2 swing of the loop.
- g_mS from x+, and copy A and copy B, with Z driven, at V_BS in 7 points
  between the gate voltages of the two V_BS ends.
- g_mS at both V_BS ends with v_z stepped from -0.4 to 0.4 V in 25 mV steps.
  The second cell's input range is the narrower side of the interval about
  0 V over which g_mS stays within 10 % of its value at 0 V.

K and \|V_Tp\| of each cell come from a least-squares line through its seven
points. The sweeps are set in the ``[fit]`` table of ``spec/memcap.toml``.

.. list-table:: Columns of ``design/memcap/fit.csv``, one row for each corner
   :header-rows: 1

   * - column
     - meaning
   * - corner, process, vdd, temp
     - the corner as the locked limits give it (V, °C)
   * - vbf0_v, vbf_low_v, vbf_high_v
     - V_BF0 from its replica, and the ends of the fitted V_BF range (V)
   * - vbs_low_v, vbs_high_v
     - V_BS at the low-V_BS (most tail current) and high-V_BS ends (V)
   * - kf_ms_per_v, vtpf_v, gmf_rms_pct
     - K_F, \|V_Tp,F\| and the rms residual of the g_mF line in % of its
       mean
   * - ks_ms_per_v, vtps_v, gms_rms_pct
     - the same for g_mS
   * - gmf0_ms, gms_low_ms, gms_high_ms
     - measured g_mF at V_BF0 and g_mS at both V_BS ends (mS)
   * - beta_f
     - z against zc/m at V_BF0
   * - beta_s_low, beta_s_high
     - copy A against x+/m at each V_BS end
   * - beta_b_low, beta_b_high
     - copy B against k x+ at each V_BS end
   * - span_s_low_v, span_s_high_v
     - the second cell's input range at each V_BS end (V); a side that
       stays within 10 % to the end of the sweep counts as 0.4 V
   * - rport_ohm, fp_mhz
     - the input port in the direct-mode wiring at the stimulus frequency,
       with Z and copy B held at ground and the tail at V_BF0: its
       resistance R (Ω), and the first cell's pole f_p = f R/X (MHz) from
       its reactance X, the port's capacitance included; a port that is not
       inductive stops the fit

``design/memcap/fit_points.csv`` holds the measured points behind the two
lines, and ``doc/fit_plot.tcl`` draws them with gnuplot (``make picture``):

.. image:: fit.svg
   :alt: g_mF against V_BF and g_mS against V_BS at the five corners, measured
         points and fitted lines

.. list-table:: Fit of the schematic VDTA (run T)
   :header-rows: 1

   * - corner
     - K_F (mS/V)
     - \|V_Tp,F\| (V)
     - residual F (%)
     - K_S (mS/V)
     - \|V_Tp,S\| (V)
     - residual S (%)
     - beta_F
     - beta_S, low and high
     - beta_B, low and high
   * - tt, 27 °C, 1.8 V
     - 2.643
     - 0.497
     - 1.04
     - 2.167
     - 0.494
     - 2.21
     - 1.000
     - 1.000, 0.999
     - 1.000, 0.999
   * - ss, 125 °C, 1.62 V
     - 1.619
     - 0.417
     - 1.14
     - 1.392
     - 0.426
     - 0.92
     - 1.000
     - 1.000, 0.999
     - 1.000, 0.999
   * - ff, -40 °C, 1.98 V
     - 3.603
     - 0.500
     - 1.91
     - 2.957
     - 0.497
     - 2.43
     - 1.000
     - 1.000, 1.000
     - 1.000, 1.000
   * - sf, 27 °C, 1.8 V
     - 2.374
     - 0.625
     - 1.93
     - 2.094
     - 0.641
     - 0.99
     - 1.000
     - 0.998, 1.000
     - 0.998, 1.000
   * - fs, 27 °C, 1.8 V
     - 2.453
     - 0.341
     - 1.37
     - 2.007
     - 0.333
     - 2.64
     - 1.001
     - 1.000, 0.998
     - 1.000, 0.998

Every tracking factor is within 0.25 % of 1, although the copies carry 41 to
170 % more rest current than their finger ratios (the copy_error row of VDTA
core). The tracking compares two outputs that sit at the same potential, so
their excess over the diode is the same and cancels. The fit of the extracted
VDTA (run U) agrees with the schematic's within 0.1 % in every column, since
the parasitics do not act at 100 kHz.

What the prediction gives
-------------------------

For each corner, both modes and both V_BS ends, ``predict`` integrates q
from the start of the input cosine (200 µA at 10 MHz, C1 = C2 = 5 pF, from
the stimulus of ``spec/memcap.toml``) and sigma from the release at the first
peak of q, as the loop bench does, by the trapezoid rule with 400 steps a
period over five periods after release. g_mF follows V_C2 by the fitted
Eq. 4 line, and g_mS is the measured value at the V_BS end. The figures are
taken over the fifth period.

Before it predicts, ``predict`` checks the fit against the corners of the
limits file: each corner must have exactly one row, at the process, supply
and temperature that the limits give it, and the fit may hold no other
corner. Otherwise it names the corner and the fit file, exits 1 and leaves
``predict.csv`` as it was, so that no bench finds a corner without a
prediction. ``fit`` likewise takes a ``--jobs`` count of 1 or more only.

.. list-table:: Columns of ``design/memcap/predict.csv``
   :header-rows: 1

   * - column
     - meaning
   * - corner, mode, vbs_end
     - the point: direct or inverting, low or high V_BS end
   * - f_mhz, c1_pf, c2_pf, im_ua
     - the stimulus
   * - m_eff, k_eff
     - m/beta_F and k beta_B of the corner and V_BS end
   * - gmf_vbf0_ms, gms_ms
     - g_mF from the fitted line at V_BF0, and g_mS at the V_BS end
   * - cminv_origin_per_pf
     - C_M^-1 at sigma = 0, in 1/pF (V per pC)
   * - cminv_min_per_pf, cminv_max_per_pf
     - least and greatest C_M^-1 over the fifth period
   * - fp_mhz, l_origin_nh, cminv_l_origin_per_pf
     - the fit's f_p, the series inductance L = 1/(2π f_p g_mF) at V_BF0
       (nH), and C_M^-1 at the origin less ω²L, as the tuning testbench reads
       it (Emulator in direct mode, sections Tuning and The first cell's pole)
   * - pole_share
     - (f/f_p)(I_m/I_x,peak), the share of C_M^-1 that the first cell's
       series inductance shifts, held to at most 0.2 by mobcap-sizer
       architecture, section Budgets
   * - vc2_min_v, vc2_max_v, vc2_mean_v, vc2_in_fit
     - V_C2 over the fifth period, and ``yes`` when it stays inside the
       fitted V_BF range
   * - vz_peak_v, span_s_v, vz_in_span
     - the peak of v_z, the second cell's input range at that V_BS end,
       and ``yes`` when the peak lies inside it
   * - vin_peak_v
     - peak \|v_in\| with the series term i_in/g_mF
   * - tuning_ratio
     - g_mS at the low V_BS end over g_mS at the high end
   * - pinch_bound_pct
     - the series-term bound I_m/sqrt(I_m² + I_x+,peak²), in %
   * - eq12_v, eq12_pct
     - v(t1) of Eq. 12 with m and V_BF0, and its share of peak \|v_in\|
   * - turn_v, turn_pct
     - the largest \|v_in\| at the turn points of q in the fifth period,
       sigma included, and its share of peak \|v_in\|
   * - switching
     - ``hard`` when turn_pct is at most 10 % (the limit of the
       specification's row hard_switching_1mhz), ``soft`` otherwise
   * - f_switch_mhz
     - the frequency at which the point passes between hard and soft
       switching, found by doubling the frequency from the stimulus and
       then halving the bracket 12 times

A point whose V_C2 leaves the fitted range or whose v_z leaves the second
cell's input range keeps its figures, is marked ``no`` in the csv file, and
is named in a line below the printed table. A point where V_C2 drives g_mF to
0 has no periodic state; the step names it and fails.

.. list-table:: Prediction in direct mode at 200 µA, 10 MHz (run T); low and
   high V_BS end in each cell
   :header-rows: 1

   * - corner
     - C_M^-1 at the origin (1/pF)
     - C_M^-1 over the period (1/pF)
     - V_C2 swing (V)
     - v_z peak against range (V)
     - peak \|v_in\| (V)
     - tuning ratio
     - pinch bound (%)
     - turn point (%)
     - hard above (MHz)
   * - tt
     - 0.0774, 0.0223
     - 0.058 to 0.118, 0.020 to 0.025
     - 0.196, 0.056
     - 0.212 against 0.220, 0.083
     - 0.506, 0.306
     - 3.47
     - 73.5, 96.6
     - 48.7, 23.2
     - 91.5, 26.1
   * - ss
     - 0.0764, 0.0229
     - 0.063 to 0.097, 0.022 to 0.024
     - 0.145, 0.043
     - 0.212 against 0.077, 0.091
     - 0.524, 0.386
     - 3.34
     - 82.5, 98.0
     - 46.4, 18.9
     - 67.8, 20.1
   * - ff
     - 0.0773, 0.0233
     - 0.053 to 0.146, 0.020 to 0.027
     - 0.247, 0.074
     - 0.212 against 0.182, 0.080
     - 0.516, 0.259
     - 3.32
     - 65.2, 94.4
     - 47.6, 28.6
     - 115.4, 34.5
   * - sf
     - 0.0763, 0.0233
     - 0.058 to 0.110, 0.021 to 0.026
     - 0.182, 0.056
     - 0.212 against 0.076, 0.090
     - 0.498, 0.321
     - 3.28
     - 75.8, 96.7
     - 48.8, 23.1
     - 85.2, 25.7
   * - fs
     - 0.0789, 0.0226
     - 0.059 to 0.117, 0.021 to 0.025
     - 0.197, 0.056
     - 0.212 against 0.114, 0.081
     - 0.502, 0.307
     - 3.49
     - 73.2, 96.6
     - 50.1, 23.4
     - 92.2, 26.1

V_C2 stays inside the fitted range at every corner. v_z leaves the second
cell's input range at both V_BS ends except at tt and the low end, which is
the loop_span_s row of VDTA core. C_M at the origin is 12.7 to 13.1 pF at the
low V_BS end and 42.9 to 44.8 pF at the high end, so the predicted tuning
ratio of C_M is the g_mS ratio, 3.28 to 3.49.

The switching criterion
-----------------------

Eq. 12 gives the port voltage at the turn points of q, where the input
current reverses, with sigma = 0 and the reference's V_BF of 0 V. Here it
takes m and V_BF0: v(t1) = g_mS I_m/(m omega C1 g_mF(V_BF0)). The prediction
gives the same voltage from the waveform, with sigma(t1), the effective m and
the series term included. Released at a peak of q, sigma is 0 at every turn
point, so the two agree within the tracking of z (0.02 to 0.08 % apart in
run T).

The series term keeps the loop soft at the stimulus: the turn-point voltage
is I_x+,peak/g_mF against a peak of sqrt(I_m² + I_x+,peak²)/g_mF, so the
share falls below 10 % only when I_x+,peak is below a tenth of I_m. At
200 µA and 5 pF the prediction turns hard above 20.1 to 34.5 MHz at the high-V_BS
end and 67.8 to 115.4 MHz at the low end. At 1 MHz no corner has a periodic
state: the V_C2 swing grows with 1/f², and g_mF reaches 0 within the first
period (``predict --frequency 1``), so the stretch row hard_switching_1mhz
stays in ``signoff/pending``.

The verdict is one comparison, ``predict::switching``. The planted fault
``tests/faults/eq12_reversed.patch`` reverses it, and ``tests/predict.test``
catches it at 9.9, 10 and 10.1 % (the sign-off's eq12_reversed fault).

Cross-checks
------------

Two figures are checked by a second simulation in the tests:

- g_mF at V_BF0 at tt, 27 °C, 1.8 V against the gmf_ms that the gm_ac bench
  prints at the same bias (``tests/fit.test``): 0.7414 mS from gm_ac,
  0.7414 mS measured by the fit and 0.7491 mS on the fitted line (1.0 %
  apart).
- C_M^-1 at the origin at tt, low V_BS end, against a transient of the loop
  around an ideal Eq. 3 VDTA made of controlled sources with the same
  constants (``tests/cases/eq3_loop.sp``, run by ``tests/predict.test``):
  0.07744 /pF predicted against 0.07756 and 0.07762 /pF at the two turn
  points of the fifth period (0.16 and 0.23 % apart).

What the prediction leaves out
------------------------------

- The MODE switch is not built, so the inverting-mode rows use the tracking
  measured in direct mode.
- The tracking is taken in small signal at rest. The tracking over the loop's
  swing is held by the loop_z_track row of the vdta_dc bench.
- g_mS is taken at v_z = 0 and g_mF on a straight line, so the prediction
  holds only while v_z and v_in stay inside the cells' linear spans, which
  they do not at most corners (rows loop_span_f and loop_span_s).
- RESET, the Z servo and C2 are ideal. The Z and C2 leak conductances that
  mobcap-sizer architecture, section VDTA sizing flow, lists among the fit's
  outputs are not fitted yet, since C2's switches and the servo do not exist.

The size step
-------------

The size step turns targets into finger counts and core lengths. It does
not run the VDTA. It models each AG cell from the constants of unit fingers,
which the units step measures once at every point, and judges a sizing in
about ten seconds a point. You use it in two ways: to predict the figures of a
sizes file (evaluate mode), and to search the finger counts and core
lengths for a sizing that meets every target of the ``[size]`` table of
``spec/memcap.toml``.

Unit fingers
~~~~~~~~~~~~

``units`` sweeps one finger of each device class of the sizes file, and of
each candidate core length, at the five corners of the limits and at the
hot supply points of the ``[units]`` table (ff and fs at 125 °C and
1.98 V). Each point is one ngspice run with one thread and its own run
folder under ``build/units/``::

    tclsh bin/mobcap-sizer units

The gate of each finger is swept from 0 to 1.5 V in 5 mV steps at every
drain voltage of ``units.vds_v``. The followers, the core and the mirrors'
FVF follower (class mirror_n), whose sources sit off their bodies in the
VDTA, are also swept at every body voltage of ``units.vsb_v``. Each sweep is read at the densities of
``units.density_ua_per_um``, and a density that the sweep does not reach is
left out rather than extrapolated. The same runs take the DC transfer of
every complementary core pair (one core_n and one core_p finger, sources
joined, drains 0.4 V either side, bodies on the rails) at total gate drives
from 0.5 to 1.7 V. The step writes three tables, each with a first line
that names its generator:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Rows
   * - ``design/memcap/units.csv``
     - one for each point, class, length, body and drain voltage and
       density: V_GS, g_m/I_D, V_GS - V_T, V_DSAT, g_ds/I_D, g_mb/g_m and
       C_gg per µm
   * - ``design/memcap/pairs.csv``
     - one for each point, pair of core lengths and density of the nfet:
       V_GS and V_SG at rest, g_m/I_D of the difference current, its span
       and its capacity (g_m times span, in µA and over the rest current)
   * - ``design/memcap/unit_points.csv``
     - the process, supply and temperature of each point

The span of a pair is the narrower side about rest over which the slope of
its difference current stays within 10 % of its value at rest, as the
loop's span rows take it. A class-AB pair expands as it leaves rest, so
this span is small (6 to 29 mV in the committed table) and the capacity is
only 0.20 to 0.57 of the rest current. It is not the peak current that a
pair can reach, which is 2.5 to 2.7 times the rest current (mobcap-sizer
design review, finding 36).

The seven points take 6.0 to 7.5 s each and 17.2 s in all with seven runs
at once, the rest being the reading of the sweeps (run W). The drain grid
is dense below 0.2 V because the tails, sinks and diodes of the VDTA work
there at some corners, and the model follows them only as well as the grid
does. ``make write`` rebuilds the three tables, and the sign-off
compares them with the copies that ``make`` writes into ``build/written/``.
After a change to the classes of the sizes file or to the ``[units]``
table, run ``make write`` again. The size step stops with the name of the
point when the table was made at another process, supply or temperature
than the limits now give.

Evaluate mode
~~~~~~~~~~~~~

With ``--sizes``, the step predicts the figures of a sizes file at every
point and names each target that it misses. It writes nothing and exits 0::

    $ tclsh bin/mobcap-sizer size --sizes design/memcap/sizes.tcl
    mobcap-sizer: figures of design/memcap/sizes.tcl predicted from design/memcap/units.csv
    figure                  ss       tt       ff       sf       fs   ff_hot   fs_hot
    gmf0_ms              0.560    0.724    0.921    0.740    0.722    0.748    0.686
    gmf_min_ms           0.442    0.481    0.498    0.484    0.507    0.517    0.495
    gms_low_ms           0.636    0.859    1.092    0.810    0.886    0.909    0.849
    gms_high_ms          0.193    0.252    0.335    0.242    0.251    0.295    0.253
    span_f_v             0.107    0.125    0.124    0.143    0.139    0.152    0.151
    span_s_low_v         0.081    0.220    0.190    0.173    0.115    0.290    0.196
    span_s_high_v        0.100    0.098    0.091    0.089    0.100    0.121    0.105
    range_f_v            0.045    0.165    0.300    0.040    0.175    0.300    0.300
    range_s_v            0.000    0.005    0.170    0.000    0.100    0.245    0.245
    capacity_f_ua         47.5     59.9     61.9     69.4     70.4     78.4     74.6
    capacity_s_ua         51.5    188.9    206.9    140.1    102.2    263.5    166.6
    x_f_v               -0.257   -0.223   -0.198   -0.062   -0.387   -0.266   -0.426
    x_s_v               -0.235   -0.199   -0.176   -0.045   -0.359   -0.240   -0.396
    headroom_rest_mv       119      358      545      147      183      309      133
    headroom_mv            -16       96      173     -543       24      103      -74
    rest_zc_ua            68.6     73.8     83.5     72.2     79.2    104.2     99.6
    rest_xp_ua            84.1     90.2    101.1     84.5     99.1    129.0    124.7
    rest_vdta_ua         487.6    506.1    537.9    489.5    527.7    652.5    624.0
    pole_mhz               697      803      882      941      655      639      513
    mobcap-sizer: gmf0_ms is 0.5602 at ss, below the target's least of 1
    ...

The run takes about a minute. The model solves each cell at DC, from the
unit table alone. The tail gate comes from the reference diode, the
follower sinks from the replica's feed, and the core current from the
replica loop, which sets the body of the core pfets (VW) so that SENSE
carries TARGET's current. X follows from the core nfet at that current, and
the transfer of the cell is solved from -0.3 to 0.3 V at the input in 10 mV
steps. Every node (the follower sources, X, VW and each diode) is found by
bisection, because a tail, sink or diode that works near or in triode makes
a plain iteration swing from side to side. A finger's current is blended
over the body grid on its log and over the drain grid on the current
itself, with a node of no current at V_DS = 0, so that a finger in triode
is followed down to its rail. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - gmf0_ms
     - g_mF at V_BF0, the slope of zc at the origin
   * - gmf_min_ms
     - g_mF at the highest V_C2 of the loop's swing, where the tail gate is
       raised by k times copy B's peak at v_z,peak over omega C2
   * - gms_low_ms, gms_high_ms
     - g_mS at the low and the high V_BS end
   * - span_f_v, span_s_low_v, span_s_high_v
     - linear span of each cell, the narrower side over which the slope
       stays within 10 % of its value at the origin; span_F is the least
       over the V_C2 swing
   * - range_f_v, range_s_v
     - input range, the narrower side over which the swept side's tail and
       sink stay in saturation (0 where one is in triode at rest)
   * - capacity_f_ua, capacity_s_ua
     - g_mF,min times span_F, and g_mS times span_S at the low end
   * - x_f_v, x_s_v
     - the core's source node X at rest
   * - headroom_rest_mv, headroom_mv
     - least V_DS - V_DSAT of the core devices at rest, and over the input
       swing (v_in,peak at g_mF,min and v_z,peak)
   * - rest_zc_ua, rest_xp_ua, rest_vdta_ua
     - rest current of the zc and x+ outputs and of the whole VDTA at the
       low V_BS end
   * - pole_mhz
     - pole of each mirror's diode node, its g_m over the gate capacitance
       on it

Targets
~~~~~~~

Each target of ``[size]`` is judged at the worst point where it applies.
The committed targets are the needs of mobcap-sizer architecture, section
Budgets, at I_x,peak = 100 µA, m = 3 and k = 1/6:

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 40

   * - Target
     - Value
     - Bound
     - Judged at
   * - gmf0_ms, gmf_min_ms
     - 1.0, 0.75
     - least
     - the five corners
   * - gms_low_ms, gms_high_ms
     - 0.47, 0.21
     - least, most
     - the five corners
   * - capacity_f_ua, capacity_s_ua
     - 224, 100
     - least
     - the five corners
   * - range_f_v, range_s_v
     - 0.3, 0.212
     - least
     - the five corners
   * - headroom_mv
     - 50
     - least
     - the five corners
   * - rest_zc_ua, rest_xp_ua, rest_vdta_ua
     - 87, 39, 450
     - most
     - the hot points
   * - pole_mhz
     - 100
     - least
     - ss, 125 °C, 1.62 V

span_S must also reach v_z,peak = I_m/(omega m C1), 0.212 V at m = 3, at
both V_BS ends at every corner. At a fixed size a larger g_mS ratio between
the ends shrinks span_S at the high end, so m, k and the V_BS range must be
chosen together (design review, finding 35). The landed sizes miss 13
targets, as the example shows.

Search
~~~~~~

Without ``--sizes``, the step starts from the base sizes (``--base``,
default ``design/memcap/sizes.tcl``) and searches the counts of one half
cell (tail, follow_n and sink fingers, core_n and core_p fingers) from the
lists of ``[size]``, together with the core lengths ``core_n_l_um`` and
``core_p_l_um``. The mirrors and replicas of the base are kept, so m and k
of ``[size]`` must equal the base's finger ratios. The second cell is
searched first, since its g_mS sets the V_C2 swing that the first cell
sees, and then the first cell with it. A core length sets the class that
both cells use, so the first cell's search judges both cells.

Candidates are tried cheapest first by their rest current, and each is
given up at the first point where it misses a target. A cell's search stops
at the first candidate that meets every target, or after ``candidates``
candidates. The step prints one line for each candidate, then the figures
of its choice at every point. When every target is met, it writes
``sizes.tcl`` in the format that ``write`` and the layout scripts read,
with a first line that names its generator, to ``--out`` (default
``build/size/``)::

    tclsh bin/mobcap-sizer size --out build/size
    tclsh bin/mobcap-sizer write --sizes build/size/sizes.tcl --out build/size

When a target stays unmet, the step names each target that the closest
candidate misses with its worst figure and point, writes nothing and exits
1. A missing, garbled or non-finite target or unit table also exits 1 and
leaves ``--out`` as it was. With the committed targets the search judges
40 candidates a cell in 12 minutes and ends this way, its closest candidate
missing 12 targets. The 40 cheapest candidates all carry less current than
the landed sizes, so the count of candidates, the lists and the order are
still to be set for a search that can meet the targets. The committed
``design/memcap/sizes.tcl`` is still typed by hand.

How far the model holds
~~~~~~~~~~~~~~~~~~~~~~~

``tests/size.test`` compares the evaluate mode with the fit, the vdta_dc
and vdta_op benches and an operating point on the schematic, at tt,
27 °C, 1.8 V, at ss, 125 °C, 1.62 V and, for the rest currents, headroom
and g_mS, at the hot points. The measured figures are in
``tests/cases/size_agreement.csv``, which names the run of each. It holds
the landed sizes and a variant with one core_n finger in the first cell
(``tests/cases/sizes_core_n1.tcl``), so that the comparison follows a change
of size. The limit is 15 %.

.. list-table:: Evaluate mode against the schematic (run W)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss
     - ff_hot
     - fs_hot
     - core_n 1, tt
     - core_n 1, ss
   * - gmf0_ms
     - -2.3 %
     - -1.7 %
     - +2.1 %
     - +1.3 %
     - -1.5 %
     - -0.9 %
   * - gms_low_ms
     - -1.3 %
     - -1.4 %
     - +2.5 %
     - +1.8 %
     -
     -
   * - gms_high_ms
     - +0.6 %
     - -0.2 %
     - +2.3 %
     - +2.6 %
     -
     -
   * - span_f_v
     - +3.8 %
     - +7.4 %
     -
     -
     - +6.1 %
     - +7.1 %
   * - capacity_f_ua
     - +3.0 %
     - +5.7 %
     -
     -
     - +6.1 %
     - +6.2 %
   * - span_s_low_v
     - -0.1 %
     - +5.4 %
     - -0.8 %
     - +0.6 %
     -
     -
   * - span_s_high_v
     - **+17.8 %**
     - +10.1 %
     - -2.5 %
     - +1.9 %
     -
     -
   * - x_f_v
     - +0.2 %
     - +0.2 %
     -
     -
     - +0.2 %
     - +0.1 %
   * - range_f_v
     - +10.0 %
     - **+50.0 %**
     -
     -
     - +10.0 %
     - **+50.0 %**
   * - range_s_v
     - **5 mV, not 0**
     - 0, as measured
     -
     -
     -
     -
   * - headroom_rest_mv
     - -0.1 %
     - -3.5 %
     - +1.7 %
     - +6.2 %
     -
     -
   * - rest_zc_ua
     - -1.2 %
     - -1.6 %
     - +0.7 %
     - +0.3 %
     -
     -
   * - rest_xp_ua
     - -1.7 %
     - -1.4 %
     - +0.5 %
     - +0.5 %
     -
     -
   * - rest_vdta_ua
     - -9.9 %
     - -8.9 %
     - -9.2 %
     - -9.5 %
     -
     -

The figures in bold miss the 15 % and are listed misses in
``tests/misses.txt``. The g_m figures hold within 3 %, the spans of both
cells within 11 % but for span_S at the high V_BS end at tt (18 % wide), the
outputs' rest currents and the core headroom within 7 %, and X within
1 mV. The model follows the change to one core_n finger in the right
direction at both corners. The input range reads wide by 15 mV, which is
half of the first cell's range at ss, and the VDTA's rest current reads low
by 9 to 10 %, so a target of rest_vdta_ua needs that margin below the limit
it stands for. The model was worked on while these figures were known (the
drain grid, the bisections and the FVF follower's body were each set after
a comparison with the vdta_dc curves at tt and ss), so this comparison is
not held out.

Not compared: pole_mhz, which is the model's own g_m over C_gg and has no
second simulation yet, and the core headroom over the input swing
(headroom_mv). At the clipped 0.3 V input of sf the model drives a core
nfet far out of saturation, and no bench yet reads the headroom there. At
the hot points only the rest currents are judged. The input range comes
from ``tests/cases/vdta_input_range.sp``, a DC sweep of P (first cell) and
of Z (second cell) that finds where a tail or sink finger of the swept side
leaves saturation.

The runs
--------

- Run T: ``make write`` on 2026-12-24, which ran ``fit`` and ``predict`` on
  the committed schematic netlist at the five corners. The wall times above
  come from three pairs of ``fit --jobs 5`` and ``fit --jobs 1`` on the same
  netlist, each pair one after the other in one shell command with nothing
  else running; every pair wrote identical files.
- Run U: ``signoff extract signoff/memcap.toml vdta`` and ``fit --netlist
  build/extracted/vdta.spice --out build/fit_extracted`` on the same day.
- Run W: on 2026-12-25, ``tclsh bin/mobcap-sizer units --out /tmp/ut3
  --jobs 7`` (the times above, with no other run on the machine, and
  files identical to the committed tables), ``tclsh bin/mobcap-sizer
  size --sizes design/memcap/sizes.tcl`` and ``tclsh bin/mobcap-sizer
  size`` timed with ``time``, and ``tclsh tests/size.test`` and
  ``tests/units.test``. The measured figures of the agreement table come
  from the runs that ``tests/cases/size_agreement.csv`` names, on the same
  day. The model's transfer curves were also set beside the DC sweeps that
  ``signoff sim signoff/memcap.toml vdta_dc --schematic`` writes at tt and
  ss, by a scratch script that is not kept.
