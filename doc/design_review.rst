Design review table
===================

The memcapacitor emulator follows
"Electronically Adjustable Grounded Memcapacitor Emulator Based on Single
Active Component with Variable Switching Mechanism" (the reference paper).
It is built around one VDTA made of two Arbel–Goldminz transconductance
cells on the sky130A PDK. The first cell (g_mF) is controlled by the voltage
on C2 through its PMOS tail, M9 in Figure 1b of the reference paper
(Section 2), and the second cell (g_mS) is tuned by V_BS through its own
PMOS tail.

Only the VDTA core with its bias replicas, its layout, its gm_ac, vdta_op and vdta_dc testbenches,
the case decks of its outputs, and the memcap schematic in direct mode with
its loop testbench exist so far, so most covering tests belong to later
parts of the work. A status that says "not yet run" means
that the test has not been run. When you add a testbench or fault that
covers a row, name its run in that row's status.

Parts of the work
-----------------

The parts are numbered as in mobcap-sizer architecture, section Order of work.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Part
     - Content
     - State
   * - 1
     - VDTA core (half AG cell, mirror, VDTA with the 1/m and k copies and
       the PMOS-tail V_BS control) with the gm_ac testbench
     - Built. DRC, LVS and PEX pass (runs G, I and the closing run of the
       rest-current rework), and gm_ac meets both bandwidth rows on the
       extracted VDTA (runs G, K and M)
   * - 2
     - VDTA outputs for the loop (odd, complementary pairs), the transistor
       VDTA in an ideal loop as a test case, the vdta_dc testbench and its
       rows; then fit and prediction of the tool, with its tests and the
       fault that reverses the switching criterion (Eq. 12 of the reference
       paper)
     - Output pairs and the loop test case built (runs E to G); the vdta_dc
       testbench and its eight project rows built (run I), seven rows unmet;
       rest current held by bias replicas, with five vdta_op rows, all
       unmet (runs L to O); drive at the cold corner and copy accuracy
       tried, not met (runs P to S); fit and prediction built, and the
       Eq. 12 fault is caught (runs T and U); the prediction refuses a fit
       whose corners differ from the limits' (run V)
   * - 3
     - Emulator study: ideal model against the tool, mode switch, RESET and
       HOLD, Z servo, C2 conductance budget, pinch bound attempts
     - The size step and its unit characterisation built, with its evaluate
       mode compared with the schematic (run W). The memcap schematic in
       direct mode (C1, C2, RESET tie, Z servo) and the loop testbench built,
       with the supply and pinch rows measured on the schematic (run X);
       the tuning and agreement testbenches and the first cell's pole in the
       fit (run Y); three attempts at the pinch bound recorded in
       ``doc/attempts/`` (run Z), and the first cell's capacity printed by
       vdta_dc; the balance of the loop swing by the size step, inverting
       mode and HOLD not started
   * - 4
     - Emulator top with MiM units and guard ring, every memcap testbench and
       fault
     - Not built
   * - 5
     - Register cell and tile, pattern testbenches, N-curves and their faults
     - Not built
   * - 6
     - Hand-over views: symbol, LEF, Verilog-A model, datasheet
     - Not built
   * - 7
     - Corner crossings outside CI, and release
     - Not started

Findings on the architecture
----------------------------

The ten rows below are the findings of the Design review of the architecture,
numbered as there. The failing cases were worked there by hand and with short
ngspice runs of ideal VDTA models and single devices. Their figures are quoted
from that document and were not repeated for this table.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - With Figure 1a of the reference paper wired as drawn, C1 integrates
       i_in + g_mS v_z, which puts a pole at +g_mS/C1 on Z. An ideal model
       at g_mF = g_mS = 1 mS and C1 = 5 pF diverges within a few hundred
       nanoseconds.
     - Blocks every emulator row.
     - Copy A of x- is returned to Z, where it cancels the x+ current, so C1
       integrates the input current alone. Copy A is present in the VDTA now
       (output XA). Its connection to Z is made in the emulator top.
     - Ideal model deck of both topologies kept as a test case. Loop
       testbench on the extracted emulator.
     - Run X on the memcap schematic: copy A returns to Z, and no loop
       run diverges; 6 of 90 ends latch with v_in at the half rail at the
       cold 1.62 and 1.8 V points of sf and fs. The extracted emulator
       needs its layout, part 4.
   * - 2
     - In inverting mode the input is on n. If zc stays on the input node it
       delivers +g_mF v_in into IN, and the port becomes a negative
       conductance that oscillates with any input capacitance.
     - Blocks inverting mode.
     - MODE exchanges z with zc and x+ with x- as well, which keeps a
       positive conductance g_mF at the port. Transmission gates or switched
       mirror copies are chosen in the emulator study.
     - Loop testbench in inverting mode with the extracted input capacitance,
       at every corner.
     - Parts 3 and 4, not yet run.
   * - 3
     - A bias device cannot give C2 both a rest value and a 20 µs memory.
       The memory needs G_C2 of at most 5 nS/w (50 nS at w = 10 %), while a
       plain copy B shows 45 to 700 nS and 36 to 141 nA of imbalance. A bias
       strong enough to hold the rest value erases the state, and a 2 mV
       rest offset on Z moves V_C2 far off in 20 µs.
     - Blocks the memory rows.
     - RESET ties C2 to V_BF0 before operation and HOLD isolates C2 during
       idle. A slow servo holds v_z at the null of copy B, and copy B becomes
       a cascoded long-channel copy. The C2 budget of mobcap-sizer
       architecture (section Budgets)
       applies. In the VDTA now, copy B is one plain direct finger and one
       plain inverted finger, against six of each for x+ (k = 1/6), and is
       not yet cascoded or long.
     - .op and .ac at every corner printing the conductance of and current
       into C2 at idle. Memory testbench at 27 °C at all five corners, also
       with ±10 nA injected at Z.
     - Parts 3 and 4, not yet run.
   * - 4
     - C_M at the origin falls with g_mS. With the NMOS tail of the
       reference paper, g_mS rises with V_BS, so the tuning ratio comes out near
       0.5. Quartering M9 scales K_F at both ends and leaves the ratio
       unchanged.
     - Blocks the tuning row and breaks the faults check.
     - V_BS drives the PMOS tail of the second cell, so C_M rises with V_BS.
       This is built in the VDTA now. The M9 fault keeps its tuning entry and
       its miss is listed, because K_F cancels in the ratio.
     - Tuning testbench at both V_BS ends, on the clean design and with the
       M9 patch. Ideal deck with both ratios kept as a test case.
     - Run Y. The tuning testbench on the memcap schematic gives C_M rising
       with V_BS, a ratio of 2.92 to 3.08 over the five corners (met), and
       3.087 at tt with the M9 patch against 3.083 clean: not caught, and
       listed in ``signoff/pending``. The ideal stand-in reads equal C_M at
       both ends (``tests/agreement.test``); an ideal deck with two ratios is
       not kept.
   * - 5
     - An agreement figure on port voltage counts the series term
       i_in/g_mF as error (31 to 34 % at g_mS = 1 mS). Reaching 20 % would
       need g_mS near 1.7 mS and about 1.4 mA of supply, so the supply and agreement
       rows exclude each other.
     - Blocks the supply or the agreement rows, and breaks the M9 fault.
     - The agreement figure compares C_M^-1 after the series term is
       removed, with g_mF taken from the fit at the simulated V_C2. The
       design is sized for the supply row, and the pinch row carries the
       bound.
     - Agreement testbench on the extracted netlist at tt and at the
       extremes. The M9 patch must fail ``agreement_typical``.
     - Run Y. The agreement testbench removes i_in/g_mF with g_mF from the
       fit at the simulated V_C2 and carries the first cell's pole. On the
       memcap schematic it reads 57.9 % at tt (low end) and 27.2 to 95.7 %
       elsewhere, most ends voided (Emulator in direct mode, section
       Agreement). The M9 patch reads 74.3 and 88.3 % at tt, but the clean
       tt run gives no value, so the fault is not caught yet; listed in
       ``signoff/pending``.
   * - 6
     - At m = 1, v_z peaks at 0.637 V. At ss, 1.62 V and 125 °C an NMOS pair
       is 90 % steered at 0.17 to 0.36 V and gives 19 to 52 % of its
       small-signal current at that peak. The z output is left with 0.21 V of
       V_SD at 571 µA, and its copies are 9 to 38 % low.
     - Blocks the agreement row at ss and distorts the supply and pinch
       rows.
     - z and copy A are scaled by 1/m with m = 3 (4 mirror fingers against
       12 for zc and x+), so v_z = q/(m C1). The tool and Eq. 5 of the
       reference paper use m C1.
       This is built in the VDTA now.
     - DC sweep of the extracted second cell over ±v_z,peak at ss, 1.62 V
       and 125 °C, printing large-signal over small-signal g_m. Loop
       testbench printing v_z,peak.
     - The DC sweep is vdta_dc (run I, row loop_span_s unmet). The loop
       testbench prints peak v_in, not v_z,peak; run X, with m = 3 in the
       memcap schematic.
   * - 7
     - A cosine started at t = 0 gives σ a mean of I_m/ω² (85 mV on C2 at
       k = 0.05). Settling to 2 % takes 2.65 τ_C2, which is 44 s a run at
       τ = 7 µs and about 1,000 s at the τ the memory row needs. The 95 loop
       runs then exceed the CI budget.
     - Breaks CI or biases the agreement figure.
     - Periodic start. RESET is released at t = 0 with a cosine input, and q
       and σ are integrated from the same t = 0 in the circuit and in the
       prediction. Figures are taken over the fifth period, and a run whose
       mean V_C2 moves by more than 1 mV between periods 4 and 5 gives no
       figure.
     - Timed memcap ``signoff run`` on 2 cores with 40 samples. Tool test of
       the prediction against the ideal deck within 1 %.
     - The tool's part is run. ``predict`` integrates q from the start of
       the cosine and sigma from the release at a peak of q, and
       ``predict-ideal-deck`` in ``tests/predict.test`` finds C_M^-1 at
       the origin 0.16 and 0.23 % from the ideal Eq. 3 deck at tt (run T).
       The test holds 2 %, the tolerance of the issue that built it, not
       the 1 % of this row. Run X: the loop testbench releases RESET at a
       peak of q with q zero-mean from the start (the amplitude rises over
       three periods), takes its figures over the fifth period, and voids
       an end whose mean V_C2 moves by more than 1 mV; the memcap sign-off
       with 40 samples was timed on two cores.
   * - 8
     - The drift cannot exceed the share written, so a 1.5 % write passes
       the memory row even with full decay. With C2 shorted, C_M never
       changes and the drift is zero.
     - False pass on the memory row. The C2 short would show only as a
       missing figure.
     - The memory testbench prints ``cm_written_pct``, bound by the
       specification's ``memory_write`` row, and the C2-short fault names
       that row.
     - C2-short fault run showing ``cm_written_pct`` near 0. A test case with
       a 5 µS leak and a 1.5 % write, which must fail.
     - Part 4, not yet run.
   * - 9
     - An RWL cut in the leaf cell floats M8 in all 64 cells. Through 0.6 fF
       of coupling to the live RWL, RBL still discharges (1.3 mV at ff, 76 mV
       at ss), and the pattern test may still read correctly.
     - Breaks the faults check.
     - The patch cuts one word's RWL in the tile script, between its pin and
       the first cell.
     - Fault run at all three register corners showing ``bit_errors`` above 0
       with ``bits_read`` = 128.
     - Part 5, not yet run.
   * - 10
     - A budget of 4 I_x,peak/π leaves out the quiescent current and the
       reference branches. A 100 MHz mirror pole at ss, 125 °C needs 20 to
       50 µA in each branch, 160 to 400 µA over the outputs.
     - Reduces the margin on the supply row.
     - The budget is counted branch by branch as signal floor, quiescent
       current and reference branches. Row S3 shows that the VDTA as sized
       now does not fit it.
     - Supply figure at all 45 corner, temperature and supply points beside
       the branch budget in the emulator study.
     - Run X: the loop testbench gives a supply figure at 7 of the 45
       points (the others void), and the branch table of Emulator in
       direct mode, section Supply budget, gives every branch at the worst
       point, 0.856 mA at ff, 125 °C, 1.98 V. Not met; listed in
       ``signoff/pending``.

Cases from the second review
----------------------------

The two rows below are the cases of the second review of mobcap-sizer
architecture, numbered as there. That review worked from the architecture and
the specification alone and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - Only the tuning testbench fixes V_BS, and its row needs g_mS to change
       by at least 2 over the range. The supply row can pass at the high-V_BS
       end while the low end draws too much, and the g_mS bandwidth row can
       pass at the low end while the mirror poles fall to about half at the
       high end.
     - False pass on the supply and g_mS bandwidth rows over the tuning
       range.
     - The design inputs give the V_BS range as the reference current of one
       tail finger, 3.0 µA (low V_BS) and 0.5 µA (high V_BS). The gm_ac
       testbench runs the second cell at both ends and prints
       ``gms_f3db_mhz`` for each, so both ends are judged against the
       bandwidth row. The loop and agreement testbenches must do the same.
       They do not exist yet, and the supply half of the case is on the
       sign-off pending list.
     - gm_ac at both V_BS ends on the extracted VDTA at ss, 125 °C. Loop and
       agreement testbenches at both V_BS ends.
     - Part 1 for gm_ac, run on the extracted VDTA (run K in the last
       section). The case holds: at ss, 125 °C ``gms_f3db_mhz`` is 118.0 to
       127.7 MHz at the high-V_BS end against 374.7 to 412.0 MHz at the low
       end (run K), and at ss, 125 °C and 1.98 V the quiescent current is
       0.78 mA at the low end against 0.45 mA at the high end (run J). On
       the first VDTA these figures were 107.6 MHz and 0.58 against 0.34 mA
       (runs A and B). Part 4 for loop and agreement, not yet run.
   * - 2
     - With a servo or leak on Z, a charge-balanced train leaves a small
       opposite v_z after the last pulse, and copy B integrates it until the
       written shift is gone. At a servo time constant of 1.6 µs, a 10 %
       write followed by 5 µs of idle before HOLD keeps about 0.4 %. The
       memory testbench asserts HOLD right after the train and would not show
       this.
     - Loss of the written state in use while both memory rows pass.
     - Not built yet. The port table and the datasheet must give a maximum
       delay from the last pulse to HOLD, short against the servo time
       constant, and the memory testbench must run at that delay. The case
       is on the sign-off pending list.
     - Memory testbench with HOLD asserted at the maximum delay.
     - Parts 3, 4 and 6, not yet run.

Findings from the VDTA sizing
-----------------------------

The rows below were found while the VDTA of part 1 was sized and laid out,
by the runs listed in the last section.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - The specification names nfet_01v8 and pfet_01v8. The PMOS follower of
       the AG cell has its gate on a 0 V input, so its source-gate voltage
       must stay below the 0.81 V half rail at 1.62 V with room for the
       tail. A regular pfet_01v8 finger of the follower's size (w = 1 µm,
       l = 0.35 µm) at the 3 µA tail finger current needs 1173 mV at ss,
       -40 °C, 1.62 V and 1213 mV at sf, -40 °C, 1.62 V, the kit's slow-pfet
       corner (run D, repeated on the current VDTA by run J). At 1.62 V it
       needs at least 816 mV at every corner and temperature, so at the low
       supply the follower cannot be biased at all.
     - Blocks every emulator row at the low supply, so the supply row cannot
       pass at all 45 points.
     - Every VDTA device is the low-Vt flavour. The same pfet_01v8_lvt finger
       needs 648 mV at ss, -40 °C and 695 mV at sf, and the VDTA's own
       follower sits at 638 mV at ss (runs D and J). The low-Vt devices are a
       deliberate departure from the specification and from mobcap-sizer
       architecture (section VDTA sizing flow). It is listed in the sign-off
       pending list as ``plan:spec:device_flavour`` and printed by every CI
       run. Wider or longer regular fingers were not simulated.
     - vdta_op testbench at every corner at 1.62 V. gm_ac testbench at
       ss, 125 °C on the extracted VDTA. Supply row at all 45 points by the
       loop testbench.
     - Runs D and J for the device flavour. Part 1 for gm_ac, run on the
       extracted VDTA (run K): both bandwidth rows are met at ss, 125 °C and
       every supply, as they were on the first VDTA (run A). Part 4 for the
       loop testbench, not yet run.
   * - S2
     - In the plain AG cell the PMOS core transistor sits between X and an
       NMOS diode, and that path holds two NMOS gate-source drops. A random
       search over 120 sizings found no point with more than 36 mV of
       saturation margin at all five corners.
     - Blocks every emulator row, because no sizing of the plain cell stays
       in saturation at every corner.
     - The NMOS mirror input is a flipped voltage follower (FVF) current
       sensor, which holds its input about 0.15 to 0.2 V above VSS whatever
       the process skew. Its reference comes from a long diode of low
       strength. A sink of the FVF bias current at the sensor input keeps
       that current out of the copies. Systematic output offsets remain,
       caused by channel-length modulation between the diodes and the
       copies. Over the five corners at -40, 27 and 125 °C and 1.62, 1.8
       and 1.98 V they run from -3.5 to 12.5 µA at x+ and from -2.0 to
       12.8 µA at zc, largest at fs, 125 °C, 1.98 V (run J). On the first
       VDTA they were 5 to 25 µA at x+ and 6 to 13 µA at zc over the five
       corners (run B). The Z servo and the emulator study must handle them.
     - gm_ac testbench on the extracted VDTA. Offset handling in the Z servo
       and the emulator study.
     - Part 1 for gm_ac, run on the extracted VDTA (run K). Part 3 for the
       offsets, not yet run.
   * - S3
     - With the second cell at its low-V_BS end, the first extracted VDTA
       drew 0.58 mA of quiescent current at ss, 125 °C and 1.98 V, and
       0.73 mA at ff, 125 °C and 1.98 V, where the low-Vt PMOS threshold is
       near zero (run B). The output pairs of row 11 raise the worst point
       to 1.027 mA at fs, 125 °C, 1.98 V (runs H and J). The class-AB signal
       current adds more, so the specification's 0.75 mA supply row is
       exceeded.
     - Blocks the supply row as the VDTA is sized now.
     - None yet. The emulator study must rebalance g_mF, g_mS and the V_BS
       range against the branch budget of finding 10.
     - Branch budget in the emulator study. Supply figure at all 45 points
       by the loop testbench.
     - Parts 3 and 4, not yet run.
   * - S4
     - The first VDTA layout carried a metal2 bus for every net in every row
       across the whole half cell, and the FVF bias devices sat in the AG
       cell, far from their mirrors. Its extracted netlist gave 182 MHz for
       g_mF and 54.5 MHz for g_mS at the high-V_BS end, against 502 and
       177 MHz on the schematic.
     - Fails the g_mS bandwidth row.
     - The FVF bias devices moved into the mirror cell, so the FVF gate node
       stays inside it. The rows of the half cell are ordered so that the A
       nets and the B nets each stay within three adjacent rows. A bus now
       spans only its stubs and its track, and only one bus of each net runs
       on to the mirror axis. Wiring fell from 1030 fF to 627 fF.
     - gm_ac on the extracted VDTA.
     - Part 1. On the current VDTA, 229.2 MHz for g_mF and 118.0 MHz for
       g_mS at the worst point (runs G and K). On the first VDTA, 298.4 MHz
       and 107.6 MHz (run A).
   * - S5
     - The tuning row needs C_M at the highest V_BS over C_M at the lowest of
       at least 2, and that ratio equals the ratio of g_mS at the two ends.
       On the first extracted VDTA at ss, 125 °C the ratio was only 1.58 at
       1.62 V and 1.83 at 1.98 V (``gms_low_ms`` over ``gms_high_ms``,
       run A), while the g_mS bandwidth at the high-V_BS end had only 7.6 %
       of margin. A wider V_BS range would cost that bandwidth, and more current
       at the low-V_BS end would cost supply.
     - Expected to fail the tuning row at ss.
     - The mirrors' FVF bias, sink and FVF reference now hang on their own
       bias VBM, which does not follow V_BS. On the extracted VDTA the g_mS
       ratio is then 2.15 at 1.62 V and 2.42 at 1.98 V (runs G and K) and
       2.36 at 1.8 V (run K), with 18 % of bandwidth margin at the high-V_BS
       end (runs G and K). The tuning row itself needs
       the tuning testbench, and the size step must make VBM from IBIAS.
     - Tuning testbench at both V_BS ends at every corner.
     - Parts 3 and 4, not yet run.
   * - S6
     - The netlist writer wrote each device as one line of its whole width
       (twelve mirror fingers as one device of w = 12), while the layout
       draws twelve fingers of w = 1. netgen merges parallel devices, so LVS
       passed, but the kit's models shift the threshold with each device's
       width. At tt, 27 °C, 1.8 V the schematic VDTA drew 402.7 µA at the
       low-V_BS end and 225.8 µA at the high end, against 455.9 µA and
       261.3 µA extracted (run C). This is finding 16 of the Design review
       of the architecture.
     - Every schematic figure, and the tool's fit that reads the schematic,
       were about 13 % off the layout.
     - The writer puts one device line for each drawn finger, at the
       finger's width, with no m= or mult=. The schematic of the first VDTA
       then drew 455.9 µA and 261.3 µA, equal to the extracted VDTA to the
       printed digits (run C). The current VDTA draws 617.86 µA and
       354.42 µA on both (run H).
     - tcltest cases ``netlist-finger-width``, ``netlist-finger-lines`` and
       ``netlist-finger-count``. vdta_op with and without ``--schematic`` at
       tt.
     - Run C, and the three cases pass in ``tclsh tests/all.tcl``.

Findings on the VDTA in the loop
--------------------------------

The rows below are findings 11 to 22 of the Design review
of the architecture, numbered as there, with what this project ran for them.
The failing cases of rows 11 and 12 were first found by a scratch loop
outside the project. Runs E and F repeat them here on the first VDTA, whose
netlists are kept in ``tests/cases/first_vdta``. Rows 13, 14 and 21 are
covered for direct mode by the vdta_dc testbench (run I); inverting mode
does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 11
     - x+ came from one side of the second cell and copy A from the other,
       through mirrors of different large-signal reach, and likewise zc and
       z. At tt, 27 °C, 1.8 V the residue x+/3 + copy A moved by 8.2 µA
       (low V_BS) and 24.7 µA (high V_BS) over v_z = ±0.212 V, and copy A
       was 6.5 % off x+/3 at the high end (run E). In the direct-mode loop
       at 200 µA and 10 MHz the VDTA latched: v_in reached 0.94 V and V_C2
       left V_BF0 by 710 to 753 mV at tt, and by 370 to 552 mV at ff,
       125 °C, 1.98 V (run F).
     - Blocks every emulator row.
     - Every output is half direct copies of its own side and half
       inverted copies of the other side, so each pair is made of the same
       currents and each output is odd. Three arrangements were tried and
       are recorded in the VDTA description. The residue is now 1.06 and
       0.13 µA at tt and 0.70 and 0.13 µA at ss, 125 °C, 1.62 V, and copy A
       tracks x+/3 within 0.05 % at tt (run E). The rework costs about
       300 µA of quiescent current (row S3).
     - ``tests/cases/vdta_dc_sweep.sp`` before and after. The loop test
       case ``tests/cases/vdta_loop.sp`` run by ``tests/loop.test`` at tt
       and at ff, 125 °C, 1.98 V, at both V_BS ends. vdta_dc at every corner
       in the sign-off.
     - Runs E, F and I. The loop holds at both points and both ends
       (largest V_C2 - V_BF0 of 146 mV), and ``tests/loop.test`` passes.
       vdta_dc at 90 values (run I): the rest current at Z meets its row,
       the residue row is unmet at 20 values (worst 3.98 %, sf, -40 °C,
       1.62 V), and the reach and span rows are unmet; listed in
       ``signoff/pending``.
   * - 12
     - The even part of the residue rectifies into a mean current at Z,
       which C1 and then C2 integrate, so V_C2 drifts period after period.
     - Voids every loop figure under the 1 mV rule.
     - Odd outputs remove most of the even residue (row 11). The loop test
       case has a servo whose error is copy B's current averaged over one
       period, acquiring with the signal applied while RESET is asserted,
       and RESET is released at a peak of q.
     - The loop test case prints the change of mean V_C2 between the fourth
       and fifth periods and the mean copy B current. The loop testbench
       of part 3 must hold them to the 1 mV rule and the 25 nA budget.
     - Run F. Not met: the change is -5.0 to 5.3 mV a period and the mean
       copy B current -141 to 253 nA. After the rest-current rework (run O)
       -11.3 to 6.8 mV and -1071 to 417 nA at tt and at ff and fs,
       125 °C, 1.98 V. Z has a real admittance of 38 to
       108 µS at 10 MHz (run F), 18.8 to 107.5 µS over every corner (run I,
       row loop_z_conductance), so the servo sees a resistive node and
       acquires slowly. Run X on the memcap schematic with its transistor
       servo: 31 of 90 ends settle, and the mean copy B current reaches
       1,100 nA where they do not. Listed in ``signoff/pending``.
   * - 13
     - The pinch bound was stated as I_m/I_x,peak, where i_in and the x+
       current are in quadrature.
     - Misstates the bound at large pinch.
     - The bound is I_m/sqrt(I_m² + I_x,peak²). vdta_dc takes the peak
       current of zc as sqrt(I_m² + I_x,peak²) and v_in,peak as that over
       the lowest g_mF, for the reach and span rows of the first cell.
     - vdta_dc figures ``in_peak_ua`` and ``vin_peak_v``, checked against
       the hand relation in ``vdta-dc-linear`` of ``tests/vdta_dc.test``.
       The tool's own test of the bound against an ideal-element deck
       belongs to the fit and prediction, not built yet.
     - Run I for the testbench, and the test passes. Run X: the loop
       testbench on the ideal stand-in gives the bound within 0.01 %
       (``memcap-loop-ideal`` in ``tests/memcap.test``). The tool's test not
       yet run.
   * - 14
     - The second cell's linear span bounds I_x,peak. The scratch figures
       quoted in the Design review of the architecture put it as narrow as
       -0.03 to +0.05 V against v_z,peak = 0.21 V.
     - Caps the pinch row, distorts the agreement row.
     - Project rows loop_span_s (span at least v_z,peak = 0.2123 V),
       loop_span_f (span at least v_in,peak at the lowest g_mF over the
       V_C2 swing), loop_in_reach_f and loop_in_reach_s (reach at least 1.2
       times the loop's peak currents). The sizes are for the size step of
       the emulator study.
     - vdta_dc at every corner, -40, 27 and 125 °C and 1.62, 1.8 and
       1.98 V, both V_BS ends, on the extracted VDTA.
     - Run I. Not met: the second cell's span is 0.029 to 0.299 V against
       0.212 V (85 of 90 values short), the first cell's span is 0.05 to
       0.94 of v_in,peak (all 90 short), zc reaches 0.215 to 2.46 and x+
       0.554 to 3.83 of their peak currents (69 and 24 of 90 short). sf,
       -40 °C, 1.62 V is the worst point. Listed in ``signoff/pending``.
   * - 21
     - The rows covered one cancellation and one mode: z against zc/m had
       no row.
     - Blocks inverting mode, eats the agreement row.
     - Rows by node role: loop_z_track holds z against zc/m over
       ±v_in,peak and copy A against x+/m over ±v_z,peak within 2 %. The
       fit records the effective m and k per corner in direct mode
       (beta_f, beta_s and beta_b of ``design/memcap/fit.csv``) and the
       prediction uses them; inverting mode is not built.
     - vdta_dc ``z_track_pct`` in direct mode; fit.csv columns and the
       agreement testbench in both modes later.
     - Run I. Not met: 1.21 to 8.45 % (81 of 90 values above 2 %), 4.82 %
       at tt at the low-V_BS end, nearly all from z against zc/m where
       v_in,peak runs past the first cell's span. Inverting mode not built.
       Listed in ``signoff/pending``. Run Y: the agreement testbench uses
       the fit's effective m and k in direct mode; at tt the low end's
       C_M^-1 is 34 % below the prediction, far more than the 4.5 % of
       z_track_pct there.
   * - 16
     - The schematic lumped fingers and drew 13 % less current than the
       layout. This is row S6.
     - See row S6.
     - See row S6. Every netlist of runs E to H, and the case netlists in
       ``tests/cases/first_vdta``, carry one line a finger.
     - ``netlist-finger-*`` and ``netlist-output-halves`` in
       ``tests/netlist.test``. vdta_op with and without ``--schematic`` at
       tt.
     - Run H: the reworked VDTA draws 617.86 µA and 354.42 µA at tt, 27 °C,
       1.8 V on both the schematic and the extracted netlist.
   * - 18
     - RESET tied Z as well as C2, so the port was a plain 1/g_mF and the
       servo could not acquire with the signal applied.
     - Voids every loop figure.
     - RESET ties only C2, through a transmission gate and a resistor, to
       the buffered V_BF0. Z stays under the servo, whose integrator is
       clamped to within a threshold of VBM either way and whose output is
       bounded by its tail.
     - Loop testbench printing the mean copy B current and the V_C2 change
       after release.
     - Run X. Built in the memcap schematic; the figures are those of row
       12.
   * - 19
     - Released at a zero crossing of q, σ is one-sided and V_C2 sits about
       56 mV off V_BF0.
     - Breaks the span, reach and supply rows.
     - RESET is released at a peak of q, and the input's amplitude rises
       over three periods as the derivative of e(t) (I_m/ω) sin ωt, so that
       q is zero-mean from the start.
     - Loop testbench V_C2 range; the tool's test of the predicted V_C2
       mean.
     - Run X for the testbench, which releases at a peak of q. It prints
       the V_C2 change, not the V_C2 range. The tool's test not yet run.
   * - 20
     - A mean-current row at Z reads zero under an integrating servo by
       construction, while copy B's own imbalance moves V_C2.
     - False pass on the settling rule.
     - The servo's error is copy B's own current: the tie current under
       RESET and the integral of copy B on C2 after release. The testbench
       prints the mean copy B current of each end and has no leak option.
     - Loop testbench figure of the mean copy B current.
     - Run X. Printed at every point and sample; the 25 nA budget is unmet
       (row 12).
   * - 22
     - Both modes and both V_BS ends at 90 points each are 360 transients,
       and a slow servo needs about 74 periods to settle.
     - Breaks the 60-minute CI.
     - Fast acquisition gain under RESET and slow gain after; both V_BS
       ends stepped in one deck run; an extracted run timed.
     - Timed memcap ``signoff run`` on two cores.
     - Run X, with row 37. One deck run holds both V_BS ends, 12 periods of
       acquisition and five of figures; inverting mode is not built.
   * - 15
     - No V_BS range met the tuning row at ss, 125 °C on the first VDTA:
       the second cell's tails entered triode and g_mS stopped at 0.70 mS.
     - Blocks the tuning row.
     - Mirror bias that does not follow V_BS, and V_BS as a current into a
       replica diode (built in the VDTA).
     - gm_ac and tuning at both V_BS ends at every corner.
     - Run Y: the tuning ratio on the memcap schematic is 2.96 at ss,
       125 °C, 1.62 V and 2.92 to 3.08 over the five corners; gm_ac was run
       in runs K and M.
   * - 17
     - Copy B was 16 to 21 % below k x+ in small signal.
     - Biases the σ gain and the agreement row.
     - The fit records copy B's tracking (``beta_b_low``, ``beta_b_high``)
       and the prediction uses it.
     - fit.csv columns; agreement testbench.
     - Runs T and Y: the fit carries beta_b and the agreement testbench's
       prediction uses it through k_eff.

Findings on the rest current and headroom
-----------------------------------------

The rows below are findings 23 to 29 of the Design review of the
architecture, numbered as there. Part 1 of the VDTA rework (runs L to O)
covers 23, 26, 27 and 29. Part 2 (runs P to S) covers 24, 25 and 28 (drive
at the cold slow corner, copy accuracy, cascoded copies); it added the
copy-error measurement, and none of its circuit arrangements landed, so the
three stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 23
     - The rest current followed the corner: zc rested at 27 µA at sf,
       -40 °C, 1.62 V and 161.5 µA at fs, 125 °C, 1.98 V, and the VDTA drew
       up to 1026.9 µA (run J).
     - Blocks row 1.
     - Each AG cell has a bias replica that holds its core current to a
       multiple of the tail current through the well VW of the core PMOS
       devices, and the follower sinks take one tail finger's current from
       the replica. Ten arrangements were tried and are recorded in the
       VDTA description.
     - vdta_op rows rest_current, rest_zc, rest_xp_low and rest_xp_high at
       the 45 points, with ``tests/vdta_op.test``.
     - Run L. Partly met: the cores spread 1.47 to 1.81 over the 45 points,
       but the outputs still spread 1.9 to 2.7 through the copies' excess,
       and the VDTA draws 428.5 to 718.7 µA against 450 µA. All four rows
       unmet, listed in ``signoff/pending``.
   * - 24
     - The AG cell runs out of drive at the cold slow points: zc and x+
       reach about 1.2 to 1.5 times their rest current at ss and sf,
       -40 °C, 1.62 V, against the expansion of 4 that the budget needs.
     - Blocks rows 1 and 3 at those points.
     - Not fixed. The stack from VDD to the common node X holds the D
       diode's and the PMOS follower's source-gate voltages against one
       NMOS gate-source voltage, so the core NMOS is crushed (D - X falls
       from 30 to 6 mV at sf as v_in rises to 0.3 V). Twenty-two
       arrangements were tried and are recorded in the VDTA description,
       section Copies at their ratio and the cold drive. The closest, the
       D-side FVF of part 1 with a series-resistor compensation (F2),
       gives zc an expansion of 2.6 to 3.5 at sf but 1.3 to 1.7 at ss,
       draws about 0.8 mA at rest, and leaves g_mS short of its row.
     - vdta_dc rows loop_in_reach_f and loop_in_reach_s at the 45 points;
       the loop test case at the cold points.
     - Runs P to S. Not met: at ss, -40 °C, 1.62 V zc reaches 73.9 to
       83.4 µA on a rest of 54.14 µA (e 1.37 to 1.54) and x+ 92.3 µA on
       65.07 µA at the low-V_BS end (e 1.42); at sf zc 73.8 to 78.0 µA on
       53.84 µA (e 1.37 to 1.45) and x+ 73.3 µA on 63.90 µA (e 1.15). The
       loop test case reaches v_in of 0.79 to 0.87 V at ss and 0.91 to
       1.01 V at sf. Listed in ``signoff/pending``.
   * - 25
     - Copies carry 21 to 65 % above their finger ratio, and x+ never
       leaves class A.
     - Blocks row 1, and sets most of the Z conductance.
     - vdta_op measures every copy of the mirrors and replicas against its
       diode with probe fingers, and the project row copy_error holds the
       largest at 5 %. Output-side cascodes were tried (row 28). The
       outputs are not moved out of class A.
     - vdta_op row copy_error at the 45 points, with
       ``tests/vdta_op.test``.
     - Run P. Not met: 41.0 to 169.6 % on the landed VDTA, the worst in
       the second cell at the high-V_BS end; x+ rests at 124.1 µA at fs,
       125 °C, 1.98 V. Listed in ``signoff/pending``.
   * - 26
     - The first budget rows did not close the supply row.
     - Blocks row 1.
     - The rows of mobcap-sizer architecture, section Budgets, are project
       rows of vdta_op: rest current at most 0.45 mA and zc and x+ within
       0.88 to 1.14 of their design values.
     - vdta_op rows, and the loop test case's supply at five points.
     - Runs L and O. The loop test case draws 0.632 mA at tt and 0.802 mA
       at ff, 125 °C, 1.98 V, against 1.112 mA before. Open until part 2
       and the size step.
   * - 27
     - A fixed V_BS spread the second cell's tail current by orders of
       magnitude over temperature.
     - Blocks the spread row.
     - V_BS stays a current into a replica finger in every testbench, and
       the VDTA description says that the tuning input is a current.
     - vdta_op and gm_ac at both V_BS ends.
     - Runs L and M. The second cell's cores spread 1.57 at the low-V_BS
       end and 1.81 at the high end.
   * - 28
     - Longer copies cannot meet the copy row and row 3 together.
     - Blocks row 3.
     - Cascodes were tried instead. With a cascode inside every diode as
       well as on every copy (low-voltage cascodes) the copies came within
       3.9 to 15.7 % but the extracted g_mS bandwidth fell to 34.3 MHz.
       With plain diodes and cascodes on the copies only it stayed at
       119.2 MHz and the copies came within 16.1 %, but the cold reach fell
       by a fifth and the residue and tracking rows worsened.
     - gm_ac at ss, 125 °C extracted; vdta_op copy errors; vdta_dc.
     - Run R. Not landed; the patches of both arrangements are kept in
       ``doc/arrangements/``.
   * - 29
     - Matched density and source-tied wells did not hold the AG core: X
       moved by about 0.45 V and a core device entered triode.
     - Blocks the spread row and row 1.
     - Replica control of the core current (row 23). An FVF on the diode
       side of the core NMOS was tried: it kept every core device at
       17 mV or more of headroom on the schematic, but it made the input
       node's impedance negative near 0.6 to 1 GHz, and damping it cost the
       g_mS bandwidth row, so it did not land.
     - vdta_op row core_headroom at the 45 points.
     - Run L. Not met at 3 of 45 points: -127.6 mV at fs, 125 °C, 1.62 V
       (core PMOS), -44.2 mV at sf, -40 °C, 1.62 V (core NMOS on the
       diode) and -23.2 mV at fs, 125 °C, 1.8 V. Listed in
       ``signoff/pending``.

Findings on the loop swing
--------------------------

The rows below are findings 30 to 38 of the Design review of the
architecture, section Review of the loop swing, numbered as there. That
review measured the landed VDTA, a loop with ideal surroundings and six
scratch resizings of the first cell's core outside the project, and one
reviewer worked the changed plan by hand. Where a figure below names a run
of this table it was measured here; every other figure in the failing cases
is quoted from that review and was not repeated for this table. Only row 33
is fixed and covered now. The others name the issue of the emulator study
that covers them: part 1 (the size step), part 2 (the memcap schematic in
direct mode and the loop bench), part 3 (the tuning and agreement benches)
and part 4 (the loop swing balanced by the size step, and three attempts at
the pinch bound).

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 30
     - The loop's swing runs past both cells' linear spans. At the low-V_BS
       end g_mF times span_F is 57 µA at ss, 125 °C, 1.62 V against the
       224 µA peak of zc, and the loop with ideal surroundings peaks at
       v_in = 0.57 V there and clips at sf, 27 °C. Here the prediction
       gives v_in peaks of 0.498 to 0.524 V at the low-V_BS end over the
       five corners (run T), and vdta_dc puts v_in,peak at 1.6 to 18 times
       span_F (row loop_span_f, run P).
     - Blocks rows 5 and 2 at every corner, and the loop's figures where it
       clips.
     - The swing is set by I_m/g_mF at the lowest point of the V_C2 swing.
       The size step gets four levers: k, g_mF at its lowest point, the
       input range, and the core's inversion level with X and the replica
       held. The capacity and input-range budget rows hold it at the five
       specification corners, and the agreement bench prices what remains.
       Not built.
     - Not covered yet. The size step's evaluate mode against vdta_dc
       (emulator study, part 1); the loop and agreement benches at the five
       corners and both V_BS ends (parts 2 and 3); the balance (part 4).
     - Open. Row loop_span_f unmet at every point (run P), listed in
       ``signoff/pending``. Run X measures the loop on the memcap schematic
       at the five corners and both V_BS ends: peak v_in 0.22 to 0.77 V;
       the agreement testbench is part 3.
   * - 31
     - The VDTA rework did not reach the rest-current rows: the copies carry
       41.0 to 169.6 % above their finger ratio, zc expands only 1.37 to
       1.54 at ss and sf, -40 °C, 1.62 V, and the VDTA rests at up to
       718.7 µA at ff, 125 °C, 1.98 V (run P). In the review, tripling the
       first cell's core fingers lowered span_F to 0.08 V and raised the
       rest current to 851 µA.
     - Blocks row 1.
     - Neither width nor inversion level alone helps (five scratch core
       variants in the review). The size step sizes the core, followers and
       sinks of a cell together with X and the replica held. The
       rest-current rows stay as they are. Not built.
     - vdta_op rows rest_current, rest_zc, rest_xp_low, rest_xp_high and
       copy_error at the 45 points (run P); the loop test case's supply at
       six points (runs O and Q). The size step is emulator study, part 1,
       and the resizing part 4.
     - Open. The rows are unmet and listed in ``signoff/pending``.
   * - 32
     - The loop with ideal surroundings exceeds the supply row at the hot
       points before the RESET buffer, servo and V_BS replica are added:
       the loop test case draws 0.802 mA at ff and 0.794 mA at fs, 125 °C,
       1.98 V at the low-V_BS end (run O). The review found the worst point
       at fs, -40 °C, 1.62 V (0.837 mA), which this project has not run.
     - Blocks row 1.
     - A loop supply budget of 0.69 mA for the VDTA in the loop test case
       at all 45 points (mobcap-sizer architecture, section Budgets). Not
       built.
     - Not covered yet at the 45 points: the loop test case ran at six
       points (runs O and Q). The loop bench's supply row at the 45 points
       at both V_BS ends is emulator study, part 2; the resizing part 4.
     - Open. Run X: the memcap schematic in the loop draws 0.856 mA at ff,
       125 °C, 1.98 V (low end), of which the VDTA takes 0.803 mA. The
       supply row stays listed in ``signoff/pending``.
   * - 33
     - The predict step took a fit that lacks a corner of the limits: with
       the ss rows removed from fit.csv it wrote predict.csv with four
       corners and exited 0, and ``fit --jobs 0`` ran with the default job
       count.
     - A silent gap in the tool's output: the agreement bench would find no
       prediction for ss.
     - ``predict`` checks the fit against the corners of the limits: each
       corner once, at the process, supply and temperature that the limits
       give it, and no other corner. Otherwise it names the corner and the
       fit file, exits 1 and leaves predict.csv as it was. ``fit`` takes a
       job count of 1 or more only, and every step refuses an option given
       an empty value.
     - ``tests/predict.test``: a fit without ss, a fit with tt twice, a fit
       with a corner the limits lack, a fit whose tt row is at another
       supply, limits without the fit's ss, and the check with rows and
       corners in both orders. ``tests/fit.test``: ``--jobs 0`` and an
       empty ``--jobs`` fail, and ``--jobs 1`` runs and gives the committed
       fit's tt row.
     - Run V. Fixed; every case above fails as it should.
   * - 34
     - The agreement figure removed only the resistive part of the series
       term. The first cell's pole adds -ω²qL with L = 1/(2π f_p g_mF),
       which reads as a C_M^-1 error of (f/f_p)(I_m/I_x,peak): in the
       review's ideal loop with one pole at 100 MHz, 29 % at g_mS =
       0.47 mS and 180 % at 0.138 mS. The tuning probe at 10 MHz sees the
       same term, which inflates the C_M ratio.
     - Blocks row 5 at the high-V_BS end and inflates row 4.
     - The fit step fits f_p per corner from gm_ac with the extracted input
       capacitance, the prediction carries -ω²L as the reference paper's
       Eq. 14 carries the poles (Section 2), and the tuning bench removes L
       before it reads C_M. Budget (f/f_p)(I_m/I_x,peak) at most 0.2. Not
       built.
     - Not covered yet. The tool test on the ideal one-pole loop (above
       25 % with Eq. 11 alone, under 5 % with the pole carried), and the
       agreement and tuning benches at both V_BS ends: emulator study,
       part 3.
     - Run Y. ``fit`` measures the input port at 10 MHz and writes f_p (400
       to 583 MHz over the corners, with the port's capacitance inside), and
       the agreement testbench carries -ω²L q and the pole's action on x+;
       on the ideal one-pole loop Eq. 11 alone leaves 27.9 % and the pole
       carried 0.97 % (``agreement-ideal-pole`` in ``tests/agreement.test``).
       The tuning testbench removes L at V_BF0. The budget
       (f/f_p)(I_m/I_x,peak) of at most 0.2 is met in the prediction:
       ``pole_share`` of ``design/memcap/predict.csv`` is 0.015 to 0.122 over
       the corners and both V_BS ends, largest at ss, high end.
   * - 35
     - m = 3 cannot keep span_S above v_z,peak at both V_BS ends: at a fixed
       size g_mS and span_S both scale with the overdrive, so a g_mS ratio
       of 3.4 shrinks span_S by about that much. Here span_S is 0.077 to
       0.220 V at the low-V_BS end and 0.080 to 0.091 V at the high end
       over the five corners against v_z,peak = 0.212 V, so 9 of the 10
       predicted points have v_z outside the input range (run T), and
       vdta_dc finds 80 of 90 values below v_z,peak (row loop_span_s,
       run P).
     - Blocks row 5, and row 1 if g_mS is raised to hold I_x,peak.
     - m, k and the V_BS range chosen together from span_S at the high-V_BS
       end at the worst specification corner, with the g_mS ratio near the
       least that meets row 4 with margin, and the budgets recomputed at
       that m. Not built.
     - vdta_dc row loop_span_s at both ends (run P) and the prediction's
       vz_in_span column (run T) measure it now. The size-step test that
       fails when span_S at either end is below v_z,peak at the chosen m is
       emulator study, part 1; the choice of m part 4.
     - Open. Row loop_span_s unmet, listed in ``signoff/pending``.
   * - 36
     - The capacity of a real core pair is far below the square law
       (2.5 I_0 at ss, 125 °C, and 1.75 to 2.6 I_0 at -40 °C in the review's
       single-device pair), and the cold crossing left out fs, -40 °C,
       1.62 V, where the NMOS follower needs the same V_GS as at ss. Here
       vdta_dc finds its worst reach at that point: loop_in_reach_f 0.236
       and loop_in_reach_s 0.501 against 1.2 (run P).
     - Blocks row 1 through the supply figure at -40 °C, 1.62 V, and row 5
       where capacity falls short.
     - The size step takes capacity and span from a DC transfer of one core
       pair per corner and current density; settling is required at all 45
       supply points; core bodies on X in an isolated p-well. Not built.
     - vdta_dc reach rows at the 45 points (run P). Not covered yet: the
       size step's evaluate mode against vdta_dc (emulator study, part 1)
       and the loop at ss, sf and fs, -40 °C, 1.62 V (part 2; the loop test
       case ran at ss and sf only, runs O and Q).
     - Open. Both reach rows unmet, listed in ``signoff/pending``.
   * - 37
     - The loop bench does not fit the 25-minute memcap budget: in the
       review, 90 deck starts at 5 to 6.4 s of library load and 360
       transients cost 18.5 to 20.6 minutes on 2 cores at schematic speed,
       before DRC, LVS, extraction and the other benches. Here one run of
       the loop test case on the schematic at tt, 27 °C, 1.8 V, two
       transients of 55.25 periods each (50.25 periods of acquisition and
       five after release, one for each V_BS end), took 51.2 s of wall
       time with one thread, about 0.46 s a period with the library load
       (run V).
     - Breaks the 60-minute CI, which gates every row.
     - One extracted loop run timed as soon as the loop bench exists, and
       the bench shaped from that time: both modes and V_BS ends in one
       deck, short acquisition, pinch figures from supply runs at the same
       points where signoff allows it. Not built.
     - Not covered yet. The timed extracted loop run and the per-bench
       times of ``signoff run`` in CI: emulator study, part 2.
     - Run X. One loop run takes 15.8 s on the schematic and 32.4 s on the
       extracted VDTA. Inverting mode is not built, both V_BS ends run in
       one deck, acquisition is 12 periods, and signoff does not take the
       pinch figures from the supply runs. The schematic sign-off time on
       two cores is in Emulator in direct mode, section Time; the extracted
       one will not fit without a shorter acquisition, listed in
       ``signoff/pending``.
   * - 38
     - A matched replica of copy B cannot hold the mean copy B current to
       25 nA: in the review, 24 tt_mm samples of two nfet_01v8_lvt legs of
       2/0.5 µm at 6.5 µA gave σ(ΔI) = 1.04 µA, so V_C2 would move about
       20 mV a period. The loop test case's ideal servo already leaves a
       mean copy B current of -1071 to 417 nA without mismatch (run O).
     - Blocks row 2's Monte Carlo, which then fails CI.
     - The servo's error signal is copy B's own output current, or a
       replica auto-zeroed against copy B while RESET is asserted. Not
       built.
     - Not covered yet. The servo and the 40-sample loop Monte Carlo at tt
       printing each sample's mean copy B current and V_C2 change:
       emulator study, part 2.
     - Run X. The servo's error is copy B's own current, read on C2
       across the RESET tie, and no replica is used. 26 of the 40 tt
       samples void under the 1 mV rule; every sample prints its mean copy
       B current (median 34 nA, largest 1,439 nA). The budget stays listed
       in ``signoff/pending`` as plan:budget:loop_settling.
   * - 39
     - The Z servo oscillated with RESET asserted: phase margin -29.7 to 45.5°.
     - Blocks row 4 after reset.
     - Slower integrator, split held state, stronger buffer.
     - Servo and reset benches.
     - Margin 81.4 to 86.1° at 45 points; 40 tt samples 51.5° least (run AE).
   * - 40
     - Cold power-up sticks, C2 near VSS: NMOS servo inputs starve;
       mismatch flips the Z-C2 loop.
     - Blocks use case 1 at ss, -40 °C, 1.62 V.
     - PMOS inputs on all servo stages; stronger proportional stage.
     - reset_state_mismatch row.
     - Met (run AE).
   * - 41
     - The servo repair lost the supply row at six points.
     - Row 1 loses points.
     - Proportional stage at half its tail current; buffer kept.
     - Loop and servo benches.
     - One point back; seven listed after three attempts (run AE).

What was run
------------

Only the following runs stand behind this table:

Runs A to D were made on the first VDTA, before the output rework of
row 11, runs E to K on the reworked one, runs L to O after the
rest-current rework of row 23, runs P to S in part 2 of that rework, and
runs T and U with the tool's fit and prediction on the VDTA of run P, and
run V with the repairs of the fourth review, run W with the size
step of the emulator study, part 1, run X with the memcap schematic
and loop testbench of part 2, and run Y with the tuning and agreement
testbenches of part 3, run Z with the pinch attempts of part 4, run AA
with the damped servo, run AB on the second state at the cold crossing,
run AC with the PMOS-input buffer and output stage, run AD with PMOS
inputs on every servo stage, and run AE with the proportional stage at
half its tail current.

- Run A: ``signoff run signoff/memcap.toml`` on 2026-12-24, on the layout and
  netlist that ``make`` built from the sizes of the first VDTA. DRC, LVS and PEX of
  the VDTA pass, and the gm_ac testbench ran on the extracted netlist at ss,
  125 °C and 1.62, 1.8 and 1.98 V, with the second cell at both ends of the
  V_BS range. The earlier figures of row S4 come from the same command on the
  first layout.
- Run B: ``signoff sim signoff/memcap.toml vdta_op`` at the five corners, and
  again with ``--corner ss --at vdd=1.98`` and with
  ``--corner ff --at temp=125 --at vdd=1.98``, on the extracted VDTA.
- Run C: ``signoff sim signoff/memcap.toml vdta_op --corner tt --at
  temp=27 --at vdd=1.8``, with and without ``--schematic``, before and after
  the netlist writer was changed to one device line for each finger (row
  S6).
- Run D: ``signoff sim signoff/memcap.toml vdta_op --corner
  ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62`` on the extracted
  VDTA, with lone follower fingers of both pfet flavours beside it.
- Run E: ``tclsh tests/deck.tcl tests/cases/vdta_dc_sweep.sp`` at tt,
  27 °C, 1.8 V, at ss, 125 °C, 1.62 V and at ff, 125 °C, 1.98 V, on the
  committed netlists, on ``tests/cases/first_vdta`` and on the three
  arrangements that ``tests/cases/output_study.tcl`` writes.
- Run F: ``tclsh tests/deck.tcl tests/cases/vdta_loop.sp`` at tt, 27 °C,
  1.8 V and at ff, 125 °C, 1.98 V, and
  ``tests/cases/vdta_z_admittance.sp`` at the same points and at ss,
  125 °C, 1.62 V, on the same netlists as run E.
- Run G: ``signoff run signoff/memcap.toml`` and ``signoff sim
  signoff/memcap.toml gm_ac --corner ss --at temp=125 --at
  vdd=1.62,1.8,1.98`` after the output rework. DRC, LVS (280 devices,
  13 ports) and PEX pass, and both bandwidth rows are met.
- Run H: ``signoff sim signoff/memcap.toml vdta_op`` at the five corners,
  at ``--corner ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.98``, and at
  tt, 27 °C, 1.8 V with and without ``--schematic``, after the rework; and
  the same deck on the schematic of each arrangement at fs and ff, 125 °C,
  1.98 V through ``tests/deck.tcl``.
- Run I: ``signoff run signoff/memcap.toml`` on 2026-12-24 with the
  vdta_dc testbench and its eight project rows, on the extracted VDTA at the
  five corners, -40, 27 and 125 °C and 1.62, 1.8 and 1.98 V, both V_BS ends
  (90 values a row); and ``signoff sim signoff/memcap.toml vdta_dc --corner
  ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 --schematic``
  on the schematic.
- Run J: ``signoff sim signoff/memcap.toml vdta_op --corner
  ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62,1.8,1.98`` on
  2026-12-24, on the extracted VDTA that ``make`` built from the committed
  sizes, with the lone follower fingers of both pfet flavours beside it
  (45 points).
- Run K: ``signoff sim signoff/memcap.toml gm_ac --corner ss --at
  temp=125 --at vdd=1.62,1.8,1.98`` on 2026-12-24, on the same build as
  run J. Both bandwidth rows are met.
- Run L: ``signoff sim signoff/memcap.toml vdta_op --corner
  ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62,1.8,1.98`` on
  2026-12-24, on the extracted VDTA that ``make`` built from the committed
  sizes after the rest-current rework (45 points).
- Run M: ``signoff sim signoff/memcap.toml gm_ac --corner ss --at
  temp=125 --at vdd=1.62,1.8,1.98`` on the same build. Both bandwidth rows
  are met (237.7 and 122.1 MHz at the least).
- Run N: ``signoff sim signoff/memcap.toml vdta_dc --corner
  ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62,1.8,1.98`` on the same
  build.
- Run O: ``tclsh tests/deck.tcl tests/cases/vdta_loop.sp`` at tt, 27 °C,
  1.8 V, at ff and fs, 125 °C, 1.98 V and at ss and sf, -40 °C, 1.62 V on
  the schematic, and ``tests/cases/vdta_in_impedance.sp`` at eight points.
- Run P: ``signoff run signoff/memcap.toml`` on 2026-12-24, on the build
  of the commit that added the copy-error row (the VDTA of runs L to O):
  copy error, rest, loop and bandwidth rows at every point of each row.
- Run Q: ``tclsh tests/deck.tcl tests/cases/vdta_loop.sp`` at the five
  points of run O and at ff, 125 °C, 1.62 V on the schematic of the same
  build; the five points repeat run O's figures.
- Run R: the arrangements C1 to C13c of the VDTA description on scratch
  builds, by ``signoff sim signoff/memcap.toml vdta_op``, ``vdta_dc`` and
  ``gm_ac`` with ``--schematic`` at the points the description names, and
  for C9 and C13 also ``signoff run signoff/memcap.toml --only
  drc,lvs,pex`` and gm_ac extracted. C9 and C13 are kept as patches in
  ``doc/arrangements/``; the other builds and the scratch deck that read
  the copy errors of C1 to C7 by device name are not kept.
- Run S: the arrangements S1 to S4 of the VDTA description, edits of C9's
  sizes and models on the schematic, which are not kept, and F1 and F2 on
  the D-side FVF state of part 1, on the schematic; F2 is kept as a patch in
  ``doc/arrangements/``.
- Run T: ``make write`` on 2026-12-24, which ran ``bin/mobcap-sizer fit``
  and ``predict`` on the committed schematic at the five corners of the
  locked limits, and ``tclsh tests/fit.test`` and ``tests/predict.test``
  with their two cross-checks. The figures are in the tool guide.
- Run U: ``signoff extract signoff/memcap.toml vdta`` and ``bin/mobcap-sizer
  fit --netlist build/extracted/vdta.spice --out build/fit_extracted``.
- Run V: ``tclsh tests/fit.test`` and ``tclsh tests/predict.test`` on
  2026-12-25 after the corner and job-count checks of row 33, and the
  bad inputs of the fourth review given to ``bin/mobcap-sizer`` by a
  scratch shell script that is not kept. On the same day ``tclsh
  tests/deck.tcl tests/cases/vdta_loop.sp tt 27 1.8`` was timed with
  ``time`` on an otherwise idle machine with 8 cores (row 37).
- Run W: ``tclsh bin/mobcap-sizer units`` and ``size`` on 2026-12-25,
  ``tclsh tests/units.test`` and ``tests/size.test``, and the runs that
  ``tests/cases/size_agreement.csv`` names: ``bin/mobcap-sizer fit`` at tt,
  ss and at ff and fs, 125 °C, 1.98 V, ``signoff sim signoff/memcap.toml vdta_op
  --schematic`` at tt, ss and at ff and fs, 125 °C, 1.98 V, ``signoff sim
  signoff/memcap.toml vdta_dc --schematic`` at tt and ss, and
  ``tests/cases/vdta_input_range.sp`` at tt and ss, on the landed sizes and
  on ``tests/cases/sizes_core_n1.tcl``. The figures are in the tool guide,
  section The size step.
- Run X: on 2026-12-25, ``signoff run signoff/memcap.toml`` on two cores
  (``taskset -c 0,1``), with the memcap schematic of
  ``design/memcap/emulator.tcl`` and the loop testbench; the figures of
  voided ends read from its run folders with the procedures of
  ``benches/loop.tcl``; ``tclsh doc/loop_branches.tcl ff 125 1.98 low``;
  one loop run on the extracted VDTA (``signoff extract``, then
  ``benches/loop.sp`` by hand with ngspice on one thread at tt, 27 °C,
  1.8 V); and ``tclsh tests/memcap.test`` and ``tests/loop_bench.test``.
  The figures are in Emulator in direct mode.
- Run Y: on 2026-12-25, ``bin/mobcap-sizer fit`` and ``predict`` with the
  port measurement, ``signoff sim signoff/memcap.toml tuning --schematic``
  and ``agreement --schematic`` at the five corners, ``signoff sim
  signoff/memcap.toml vdta_dc --schematic --corner tt,ss``, the same tuning
  and agreement runs at tt on a copy with ``tests/faults/m9_quartered.patch``
  applied and ``make netlist``, and ``tclsh tests/agreement.test``. The
  parts of the agreement error were printed by ``benches/agreement.tcl`` on
  the loop runs of run X.
- Run Z: on 2026-12-25, three copies of the project with the changes of
  ``doc/attempts/pinch_1_gms.rst``, ``pinch_2_m.rst`` and
  ``pinch_3_both.rst``, each written with ``make netlist`` and
  ``bin/mobcap-sizer write``, and ``signoff sim signoff/memcap.toml loop
  --schematic --samples 0`` at the five corners at their own temperature and
  supply. The tables were printed by ``doc/attempts/loop_table.tcl``.
- Run AA: on 2026-12-25, ``signoff sim signoff/memcap.toml`` with
  ``--schematic``: the servo bench at the 45 supply points and at 40 tt
  samples, the reset bench at the five corners, the loop bench at the 45
  points and at 40 tt samples, and the tuning and agreement benches at the
  five corners, once on the committed design and, for the servo, reset and
  loop benches at the points, once on the design before the servo was
  damped (a worktree of the previous commit with the new benches copied
  in); the reset deck at the five corners with holds of 10, 15, 25 and
  30 µs and at tt with 1 ns steps, on scratch copies; the reset bench at
  ss, -40 °C, 1.62 V over 10 samples on both designs; ``tclsh
  doc/loop_branches.tcl ff 125 1.98 low``; and ``tclsh tests/servo.test``
  and ``tests/reset.test``. The figures are in Emulator in direct mode.
- Run AB: on 2026-12-25, ``signoff sim signoff/memcap.toml reset
  --schematic --corner ss --samples 10 --at temp=-40 --at vdd=1.62`` on the
  committed design, on the design before the servo was damped, with a
  60 µs hold on a scratch copy, and on two scratch copies (a PMOS-input
  buffer; PMOS inputs on every servo stage), the last also with the servo
  bench at the 45 points and 40 tt samples; an operating point of the
  committed design at ss, -40 °C, 1.62 V printing the tail currents, and a
  DC sweep of a current into Z there. The V_C2 and V_BF0 values are read
  from the data files of the runs.
- Run AC: on 2026-12-25, ``signoff sim signoff/memcap.toml`` with
  ``--schematic`` on the committed design with the PMOS-input buffer and
  output stage: the servo bench at the 45 supply points and at 40 tt
  samples, the tuning and agreement benches and the reset bench at the five
  corners, the reset bench over 10 samples at ss, -40 °C, 1.62 V, and the
  loop bench at the 45 points and at 40 tt samples; the reset deck at the
  five corners with holds of 10, 15, 20 and 30 µs and at tt with 1 ns
  steps, on scratch copies; ``tclsh doc/loop_branches.tcl ff 125 1.98
  low``. The figures are in Emulator in direct mode.
- Run AD: on 2026-12-25, ``signoff sim signoff/memcap.toml`` with
  ``--schematic`` on the committed design with PMOS inputs on every servo
  stage: the servo bench at the 45 supply points, at 40 tt samples and at
  10 samples at ss, -40 °C, 1.62 V; the reset bench at the five corners,
  at the 45 points and over 10 samples at ss, -40 °C, 1.62 V; the tuning
  and agreement benches at the five corners; and the loop bench at the
  45 points and at 40 tt samples; the tuning and agreement benches at tt
  on a copy with ``tests/faults/m9_quartered.patch`` applied and ``make
  netlist``. On a copy of the previous commit (the design of run AC): the reset bench at the 45 points and over the
  10 cold samples, the servo bench at 40 tt and 10 cold samples, and the
  loop bench at the 45 points. On scratch copies: the reset deck at the
  five corners with holds of 10, 15, 20 and 30 µs and at tt with 1 ns
  steps; scratch decks of the reset bench with a 1 ns ramp, a 30 µs hold
  and five starting states at four crossings; the servo bench's decks of
  six tt samples with Z held at AC ground and 1 V on C2, on both designs;
  ``tclsh doc/loop_branches.tcl`` at tt, 27 °C, 1.8 V (low end) on both
  designs and at ff, 125 °C, 1.98 V on the committed one. The figures are
  in Emulator in direct mode.
- Run AE: on 2026-12-26, ``signoff sim signoff/memcap.toml`` with
  ``--schematic`` on the committed design with the four-finger
  proportional pair on a three-finger tail: the servo bench at the 45
  supply points, at 40 tt samples and at 10 samples at ss, -40 °C,
  1.62 V; the reset bench at the five corners, at the 45 points and over
  10 samples at ss, -40 °C, 1.62 V; the tuning and agreement benches at
  the five corners; the loop bench at the 45 points and at 40 tt samples;
  the tuning and agreement benches at tt on a copy with
  ``tests/faults/m9_quartered.patch`` applied and ``make netlist``; and
  ``tclsh doc/loop_branches.tcl`` at ff, 125 °C, 1.98 V and at the eight
  points of ``doc/attempts/supply_points.rst``, low end. On copies of
  earlier commits: the loop bench at the 45 points and the servo bench at
  40 tt samples on 216b596 (the design of run AD); the loop bench at
  sf, 125 °C, 1.98 V and ff, -40 °C, 1.98 V on a809aad and ebbd9e4; and
  ``tclsh doc/loop_branches.tcl`` at tt, -40 °C, 1.98 V and ff, 27 °C,
  1.8 V on a809aad and 216b596. On scratch copies: the attempts of
  ``doc/attempts/supply_points.rst`` (the loop bench at the 45 points for
  attempts 1 and 3, the servo bench at 40 tt samples for every variant),
  the reset deck at the five corners with holds of 10, 15, 20 and 30 µs,
  scratch decks of the reset bench with a 1 ns ramp, a 30 µs hold and
  five starting states at four crossings, the servo bench's decks of the 40 tt samples with the held state
  frozen, Z held at AC ground and 1 V on C2 at 100 Hz on the committed
  design and on that of run AD, and operating points at tt, 27 °C, 1.8 V.
  The figures are in Emulator in direct mode and in
  ``doc/attempts/supply_points.rst``.
- The arrangements of row 23 that did not land were run on scratch
  netlists with a scratch deck that is not kept.
- The sizing run behind row S2, a random search over 120 sizings of the
  plain AG cell. It was an exploratory deck and is not kept in the
  repository. The first figures of row S1 came from exploratory decks too,
  and run D replaces them.

Nothing else was run. None of the tests of parts 3 to 7 exist yet, and every
row marked "not yet run" has no result. Findings 15, 18, 20 and 22 of the
Design review of the architecture concern the emulator study and the
sign-off budget, and are not entered here yet. Findings 17 and 19 concern the
fit and the prediction: copy B's tracking is recorded at each corner and V_BS
end (beta_b, 0.998 to 1.000 in small signal at rest on the current VDTA,
against 0.79 to 0.84 on the first), and the predicted mean V_C2 equals V_BF0
to the printed digits at every corner (``predict-vc2-mean``, run T). The
loop bench's V_C2 range, which covers finding 19 in the circuit, is not
built.
