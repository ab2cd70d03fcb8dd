Fit and prediction
==================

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

The runs
--------

- Run T: ``make write`` on 2026-12-24, which ran ``fit`` and ``predict`` on
  the committed schematic netlist at the five corners. The wall times above
  come from three pairs of ``fit --jobs 5`` and ``fit --jobs 1`` on the same
  netlist, each pair one after the other in one shell command with nothing
  else running; every pair wrote identical files.
- Run U: ``signoff extract signoff/memcap.toml vdta`` and ``fit --netlist
  build/extracted/vdta.spice --out build/fit_extracted`` on the same day.
