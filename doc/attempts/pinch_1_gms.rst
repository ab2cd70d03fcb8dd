Pinch attempt 1: a larger g_mS at the low V_BS end
==================================================

The pinch bound of mobcap-sizer architecture, section Physical bounds, is
I_m/sqrt(I_m² + I_x,peak²): 89 % at I_x,peak = 100 µA, and 2 % needs
g_mS/m of about 15.7 mS. This attempt raises I_x,peak through a larger g_mS at the low-V_BS end, on the memcap
schematic of the emulator study, part 2 (design/memcap/sizes.tcl and
design/memcap/emulator.tcl as committed), and runs the loop bench at the
five corners at their own temperature and supply, at both V_BS ends.

Change
------

``bias.vbs_finger_ua`` of spec/memcap.toml from [3.0, 0.5] to [6.0, 0.5]:
the V_BS current at the low end doubles, and with it the second cell's tail
current. Nothing else changes; the high end is the baseline's.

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
     - 1.024
     - 92.9
     - -0.65
     - 0.431
     - 98.5
     - -1.13 (void)
   * - ss
     - 0.874
     - 95.9
     - 0.15
     - 0.390
     - 99.4
     - 1.61 (void)
   * - ff
     - 1.141
     - 94.9
     - 0.61
     - 0.488
     - 97.5
     - -4.96 (void)
   * - sf
     - 0.946
     - 93.2
     - -1.66 (void)
     - 0.455
     - 90.7
     - -3.38 (void)
   * - fs
     - 1.015
     - 71.0
     - -1.49 (void)
     - 0.396
     - 92.3
     - 0.32

Reading
-------

At the low end the pinch moves from 92.4 % (tt, baseline) to 92.9 %, from
96.1 to 95.9 % at ss, 125 °C, 1.62 V, and from 65.2 to 71.0 % at fs: no
better: the larger tail current does not give a proportionally larger x+ in
the loop (why was not separated by a run). The supply at the low end rises
by 0.20 to 0.37 mA, to 0.874 to 1.141 mA, past the 0.75 mA row at every
corner. Not kept.
