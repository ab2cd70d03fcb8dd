Pinch attempt 2: a smaller m
============================

The pinch bound of mobcap-sizer architecture, section Physical bounds, is
I_m/sqrt(I_m² + I_x,peak²): 89 % at I_x,peak = 100 µA, and 2 % needs
g_mS/m of about 15.7 mS. This attempt raises I_x,peak through a smaller m, on the memcap
schematic of the emulator study, part 2 (design/memcap/sizes.tcl and
design/memcap/emulator.tcl as committed), and runs the loop bench at the
five corners at their own temperature and supply, at both V_BS ends.

Change
------

m from 3 to 2: the scaled outputs (z and copy A) of both mirrors get 3
fingers against 6 for zc and x+ (``scaled 3`` in design/memcap/sizes.tcl,
and ``mirror.m`` and ``size.m`` of spec/memcap.toml at 2). v_z,peak rises
from 0.212 to 0.318 V, so I_x,peak = g_mS v_z,peak rises by half where the
second cell stays linear.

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
     - 0.824
     - 92.9
     - -0.79
     - 0.488
     - 96.8
     - -1.59 (void)
   * - ss
     - 0.722
     - 96.8
     - -0.31
     - 0.447
     - 97.8
     - 0.21
   * - ff
     - 0.990
     - 94.8
     - -0.44
     - 0.547
     - 95.4
     - -2.07 (void)
   * - sf
     - 0.732
     - 99.0
     - -9.41 (void)
     - 0.518
     - 82.9
     - -9.29 (void)
   * - fs
     - 0.804
     - 70.5
     - -0.87
     - 0.440
     - 78.8
     - 3.35 (void)

Reading
-------

The pinch barely moves where the loop settles (92.9 % at tt, low end,
against 92.4 %; 96.8 % at ss against 96.1 %). v_z,peak of 0.318 V lies past
the second cell's span at the low end (0.22 V at tt in the fit), which would
compress x+; that reading was not checked by a run of its own. fs reads
70.5 % at the low end. The supply at the low end is 0.722 to 0.990 mA, past
the row at tt, ff and fs. Not kept.
