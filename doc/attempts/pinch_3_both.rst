Pinch attempt 3: a larger g_mS and a smaller m together
=======================================================

The pinch bound of mobcap-sizer architecture, section Physical bounds, is
I_m/sqrt(I_m² + I_x,peak²): 89 % at I_x,peak = 100 µA, and 2 % needs
g_mS/m of about 15.7 mS. This attempt raises I_x,peak through attempts 1 and 2 together, on the memcap
schematic of the emulator study, part 2 (design/memcap/sizes.tcl and
design/memcap/emulator.tcl as committed), and runs the loop bench at the
five corners at their own temperature and supply, at both V_BS ends.

Change
------

``bias.vbs_finger_ua`` [6.0, 0.5] and m = 2 (``scaled 3`` in both mirrors),
so that the doubled tail current gives the second cell the span that the
larger v_z,peak of m = 2 needs.

Figures
-------

Run Z of the design review table: ``make netlist`` and ``tclsh bin/mobcap-sizer write`` on a copy of the project with the change, then ``signoff sim signoff/memcap.toml loop --schematic --samples 0`` at each corner with ``--at`` of its own temperature and supply. The table is printed by ``tclsh doc/attempts/loop_table.tcl`` from those run folders; a voided end has no figure in signoff, and its figures are read from its data.

.. list-table:: Loop bench at the five corners, memcap schematic (run Z)
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Supply, low (mA)
     - Pinch, low (%)
     - V_C2 change, low (mV)
     - Supply, high (mA)
     - Pinch, high (%)
     - V_C2 change, high (mV)
   * - tt
     - 1.100
     - 71.3
     - -0.09
     - 0.488
     - 96.8
     - -1.59 (void)
   * - ss
     - 0.957
     - 97.2
     - -0.48
     - 0.447
     - 97.8
     - 0.21
   * - ff
     - 1.337
     - 98.6
     - -0.79
     - 0.547
     - 95.4
     - -2.07 (void)
   * - sf
     - 0.934
     - 98.7
     - -1.79 (void)
     - 0.518
     - 82.9
     - -9.29 (void)
   * - fs
     - 1.115
     - 90.4
     - -0.62
     - 0.440
     - 78.8
     - 3.35 (void)

Reading
-------

This is the only attempt that lowers the pinch where the loop settles:
71.3 % at tt and 90.4 % at fs at the low end (baseline 92.4 % and a voided
65.2 %), but 97.2 % at ss and 98.6 % at ff. It costs the supply row
everywhere at the low end (0.934 to 1.337 mA). The best figure of the three
attempts is 70.5 % (attempt 2, fs, low end, 0.804 mA) and 71.3 % with the
loop settled at tt; the bound itself asks g_mS/m of about 15.7 mS for 2 %,
about 50 times the 0.29 mS of the committed design at tt (g_mS of 0.87 mS
over m = 3). Not kept: the supply row is not traded for
the pinch row.
