Balance of the latches
======================

dr_nlatch_1 and dr_platch_1 are the TSPC2 N-form and TSPC1 P-form latches of "A 230-MHz Half-Bit Level
Pipelined Multiplier Using True Single-Phase Clocking" (sections II and III), built once for each rail and
joined by a reset interlock. The interlock holds both networks off until both outputs have reached the spacer,
so that a cycle that repeats the value should draw the same charge as a cycle that changes it. This study
measures the latches with and without the interlock, and it sets the charge budget that the drain-load fault
of dr_xor2 needs.

Circuits
--------

The shipped latches are the device lists in ``etsdr/cells``, with the interlock gate, a hold device and
inverter beside each interlock device, X (Z) keepers and output keepers. The plain circuits are the paper's
latches on both rails. They have no EN or ENB device, no hold device and no keeper. Section II of the paper
mentions clocked pull-ups and pull-downs on the dynamic nodes only as a remedy for noise immunity, so they are
left out. Every plain device keeps the size of the shipped device of the same name, and every length is
0.15 um.

.. list-table:: Devices of the plain circuits, per rail r
   :header-rows: 1
   :widths: 10 45 45

   * - Device
     - dr_nlatch_1 (TSPC2 N-form)
     - dr_platch_1 (TSPC1 P-form)
   * - pre, dis
     - pfet_01v8_hvt 0.42 um, VPWR to X_r, gate CLK
     - nfet_01v8 0.42 um, Z_r to VGND, gate CLK
   * - net
     - nfet_01v8 0.42 um, X_r to tail_r, gate D_r
     - pfet_01v8_hvt 0.64 um, tail_r to Z_r, gate D_r
   * - foot
     - nfet_01v8 0.42 um, tail_r to VGND, gate CLK
     - pfet_01v8_hvt 0.42 um, VPWR to tail_r, gate CLK
   * - up
     - pfet_01v8_hvt 0.64 um, VPWR to Q_r, gate X_r
     - pfet_01v8_hvt 0.64 um, stack_r to Q_r, gate Z_r
   * - down
     - nfet_01v8 0.42 um, Q_r to stack_r, gate X_r
     - nfet_01v8 0.42 um, Q_r to VGND, gate Z_r
   * - clk
     - nfet_01v8 0.42 um, stack_r to VGND, gate CLK
     - pfet_01v8_hvt 0.64 um, VPWR to stack_r, gate CLK

The plain circuits are the test cases ``tests/cases/plain_dr_nlatch_1.spice`` and
``tests/cases/plain_dr_platch_1.spice``, which are never shipped. Each defines a subcircuit with the name and
ports of the shipped cell, and ``tests/test_plain_latches.py`` holds them to this table.

The plain circuits have no layout, so you can compare them only with the schematic netlists of the shipped
cells (``lib/cdl``). Note that neither the CDL nor the plain netlists give drain and source areas, so their
devices carry the gate-edge junction and overlap capacitance only, and they have no wiring. A schematic latch
draws about half the charge per cycle of its extracted netlist, which sign-off uses.

Running the study
-----------------

Every row of the results was made by ``python3 -m etsdr balance CELL --corner CORNER --load LOAD`` from the
top of the repository, followed by the options of its set.

.. list-table::
   :header-rows: 1
   :widths: 12 32 56

   * - Set
     - Netlist of the cell under test
     - Options
   * - extracted
     - ``build/extracted/CELL.spice``
     - ``-o build/study/extracted``
   * - schematic
     - ``lib/cdl/CELL.cdl``
     - ``--netlist lib/cdl/CELL.cdl -o build/study/cdl``
   * - plain
     - ``tests/cases/plain_CELL.spice``
     - ``--netlist tests/cases/plain_CELL.spice -o build/study/plain``

For example, the schematic dr_platch_1 at ss with 5 fF was run as::

   python3 -m etsdr balance dr_platch_1 --corner ss --load max --netlist lib/cdl/dr_platch_1.cdl -o build/study/cdl

The bench takes the CDL and the plain netlists as they are. The partner latch always comes from
``build/extracted``, and while it is recorded it drives an instance of the netlist under test, so the recorded
inputs differ a little between the sets. A run takes 15 to 25 s at tt and 7 to 10 s at ss, where it stops in
the recording. The bench runs a de Bruijn sequence of order three, so the latch sequence has eight counted
cycles, one for every history of three values, and each mean of repeat or change cycles is taken over four.
The set tables below were run with the earlier order-two sequence, four counted cycles (1 to 0, 0 to 0, 0 to 1,
1 to 1), so each of their means is taken over two.

Results
-------

The NED targets of the specification are 1.5% with one latch as load and 3% with max_capacitance (5 fF on each
output rail). Charges are in fC.

The table gives the figures at tt of the sign-off run (``make signoff``) on the latches drawn with their frame
records kept, with the order-three sequence. Neither latch meets 1.5% with one latch as load. At ss no bench
gives a figure, because each stops while it records the partner latch, which does not evaluate within the 1 ns
phase.

.. list-table:: Sign-off benches, tt
   :header-rows: 1

   * - Cell
     - Load
     - NED
     - NSD
     - Mean, repeat / change cycles
     - CLK pin
   * - dr_nlatch_1
     - one latch
     - 2.17%
     - 1.06%
     - 44.74 / 45.70
     - 7.69 fF
   * - dr_nlatch_1
     - 5 fF
     - 2.05%
     - 1.00%
     - 52.21 / 53.27
     -
   * - dr_platch_1
     - one latch
     - 1.75%
     - 0.62%
     - 48.18 / 48.54
     - 5.20 fF
   * - dr_platch_1
     - 5 fF
     - no figure, Q_T at 0.77 V at the end of evaluation
     -
     -
     -

In dr_platch_1 the cycle's charge depends on its own value change and on the previous one. In the window
charges of the same run at tt (its ``balance.dat``), a repeat after a repeat draws 47.91 fC, a repeat after a
change 48.45 fC, a change after a repeat 48.34 fC and a change after a change 48.75 fC. A copy of the run's
deck with ENB added to its probes shows that the evaluation fills the 1 ns phase: ENB is still rising at the
next rising edge of CLK, and lower after a change than after a repeat, so the part of ENB's charge that falls
into the next window depends on the previous cycle. The order-two sequence follows every
change by a repeat and every repeat by a change, so there the two parts always came one of each kind and
cancelled.

The set tables below and the sections after them were run on the layout drawn before the upper half became
the turned image of the lower half.

.. list-table:: dr_nlatch_1
   :header-rows: 1
   :widths: 11 7 7 9 9 8 8 41

   * - Set
     - Corner
     - Load
     - Q repeat
     - Q change
     - NED
     - NSD
     - Verdict, or why the bench gave no figure
   * - extracted
     - tt
     - latch
     - 46.119
     - 46.653
     - 2.487%
     - 0.926%
     - misses 1.5%
   * - extracted
     - tt
     - max
     - 54.072
     - 54.678
     - 2.182%
     - 0.798%
     - meets 3%
   * - schematic
     - tt
     - latch
     - 21.762
     - 22.119
     - 1.829%
     - 0.822%
     - misses 1.5%
   * - schematic
     - tt
     - max
     - 29.607
     - 30.120
     - 1.800%
     - 0.862%
     - meets 3%
   * - plain
     - tt
     - latch
     -
     -
     -
     -
     - no figure: reset missing, Q_F comes down to 1.245 V only (cycle 3, 0 to 0)
   * - plain
     - tt
     - max
     -
     -
     -
     -
     - no figure: reset missing, the pair comes no nearer to 0/0 than 0.660 V on Q_F (cycle 2, 1 to 0)
   * - extracted
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the partner dr_platch_1 is late in the recording, Q_T 1.632 V at the check of cycle 2
   * - schematic
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the same, Q_T 1.617 V
   * - plain
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the same, Q_T 1.612 V

.. list-table:: dr_platch_1
   :header-rows: 1
   :widths: 11 7 7 9 9 8 8 41

   * - Set
     - Corner
     - Load
     - Q repeat
     - Q change
     - NED
     - NSD
     - Verdict, or why the bench gave no figure
   * - extracted
     - tt
     - latch
     - 47.735
     - 48.146
     - 1.816%
     - 0.706%
     - misses 1.5%
   * - extracted
     - tt
     - max
     -
     -
     -
     -
     - no figure: value late, Q_T is 0.753 V at the check of cycle 2 (1 to 0)
   * - schematic
     - tt
     - latch
     - 23.335
     - 24.019
     - 2.876%
     - 1.445%
     - misses 1.5%
   * - schematic
     - tt
     - max
     -
     -
     -
     -
     - no figure: reset missing, Q_T rises to 1.538 V only (cycle 3, 0 to 0)
   * - plain
     - tt
     - latch
     -
     -
     -
     -
     - no figure: reset missing, the pair comes no nearer to 1/1 than 1.610 V on Q_T (cycle 2, 1 to 0)
   * - plain
     - tt
     - max
     -
     -
     -
     -
     - no figure: reset missing, the pair comes no nearer to 1/1 than 0.737 V on Q_F (cycle 2, 1 to 0)
   * - extracted
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the partner dr_nlatch_1 is late in the recording, Q_F 1.066 V at the check of cycle 2
   * - schematic
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the same, Q_F 1.100 V
   * - plain
     - ss
     - latch, max
     -
     -
     -
     -
     - no figure: the same, Q_F 1.102 V

No run at ss gave a figure. Every one stopped while the bench recorded the extracted partner latch, which does
not evaluate within the 1 ns phase at ss, so these runs say nothing about the cell under test. The set changes
only the partner's load, and the two loads gave the same message.

Charge without the spacer check
-------------------------------

The plain circuits fail the bench at tt because their outputs do not return to the spacer in every cycle. To
see what they draw, the bench was run once more with its spacer check replaced by the value check alone. Save
this script as ``unchecked.py``:

.. code-block:: python

   # Balance figures with the spacer check off
   import json
   import sys

   import numpy as np

   from etsdr.bench import balance


   def values_only(time, rails, form, vdd, cycles):
       for name, reset, check, expected in cycles:
           for rail, bit in expected.items():
               level = float(np.interp(check, time, rails[rail]))
               if abs(level - bit * vdd) > balance.VALID * vdd:
                   raise balance.BenchError(f"{name}: {rail} is {level:.3f} V at {check * 1e9:.3f} ns")


   balance.check_cycles = values_only
   cell, corner, load, folder, netlist = sys.argv[1:6]
   print(json.dumps(balance.run_local(cell, corner, load, folder, netlist or None)))

and run it from the top of the repository as::

   python3 unchecked.py dr_nlatch_1 tt_025C_1v80 latch build/study/unchecked tests/cases/plain_dr_nlatch_1.spice
   python3 unchecked.py dr_nlatch_1 tt_025C_1v80 max build/study/unchecked tests/cases/plain_dr_nlatch_1.spice
   python3 unchecked.py dr_nlatch_1 tt_025C_1v80 latch build/study/unchecked_cdl lib/cdl/dr_nlatch_1.cdl
   python3 unchecked.py dr_platch_1 tt_025C_1v80 latch build/study/unchecked tests/cases/plain_dr_platch_1.spice
   python3 unchecked.py dr_platch_1 tt_025C_1v80 max build/study/unchecked tests/cases/plain_dr_platch_1.spice
   python3 unchecked.py dr_platch_1 tt_025C_1v80 latch build/study/unchecked_cdl lib/cdl/dr_platch_1.cdl
   python3 unchecked.py dr_platch_1 tt_025C_1v80 max build/study/unchecked_cdl lib/cdl/dr_platch_1.cdl
   python3 unchecked.py dr_platch_1 tt_025C_1v80 max build/study/unchecked_extracted ""

.. list-table:: tt, spacer check off (not bench figures)
   :header-rows: 1
   :widths: 14 12 8 10 10 10 10 26

   * - Cell
     - Set
     - Load
     - Q repeat
     - Q change
     - NED
     - NSD
     - Note
   * - dr_nlatch_1
     - plain
     - latch
     - 4.646
     - 7.021
     - 34.344%
     - 20.356%
     -
   * - dr_nlatch_1
     - plain
     - max
     - 4.715
     - 14.945
     - 68.496%
     - 52.034%
     -
   * - dr_nlatch_1
     - schematic
     - latch
     - 21.762
     - 22.119
     - 1.829%
     - 0.822%
     - equal to the bench
   * - dr_platch_1
     - plain
     - latch
     - 5.351
     - 6.881
     - 22.305%
     - 12.509%
     -
   * - dr_platch_1
     - plain
     - max
     - 5.697
     - 14.706
     - 61.276%
     - 44.157%
     -
   * - dr_platch_1
     - schematic
     - latch
     - 23.335
     - 24.019
     - 2.876%
     - 1.445%
     - equal to the bench
   * - dr_platch_1
     - schematic
     - max
     - 29.334
     - 31.871
     - 7.978%
     - 4.146%
     -
   * - dr_platch_1
     - extracted
     - max
     -
     -
     -
     -
     - no figure: Q_T is 0.753 V at 7.450 ns, the value is late

These figures are not bench results, and no specification row may use them. Where the cell passes the bench,
the script gives the bench's own figures.

Where the difference comes from
-------------------------------

In the plain N-form latch both X nodes are still high at the rising edge of CLK, so both outputs start to fall
before one X node falls (the reset race of the paper's TSPC2 circuit). When the value repeats, the output that
stays high dips only (to 1.245 V with one latch and to 1.667 V with 5 fF) before its X node falls and the
pull-up takes over again, so the cycle draws little. When the value changes, the old output falls and the new
one rises across the full supply. The difference is 2.37 fC with one latch and 10.23 fC with 5 fF. The plain
P-form latch is the complement. In a repeat cycle its low output rises only to 0.758 V (one latch), and the
difference is 1.53 fC and 9.01 fC.

The shipped latches reach the spacer in every cycle at tt with one latch as load (within 0.015 V of VGND for
the schematic dr_nlatch_1, within 0.02 V of VPWR for the schematic dr_platch_1), so the reset race no longer
sets their charge. A smaller difference is left, 0.357 fC (N) and 0.684 fC (P) on the schematics, and 0.534 fC
and 0.411 fC on the extracted netlists. The split by device below shows that it comes from devices whose
charge depends on which rail evaluated in the cycle before, so they carry a history that the interlock does
not clear. With 5 fF the schematic dr_platch_1 misses the spacer again (1.538 V in repeat cycles), which is
the case of the design review's row 19, whose NAND trips at 42% of the supply instead of 80%.

.. list-table:: Change minus repeat, by device, tt, one latch as load
   :header-rows: 1
   :widths: 22 12 66

   * - Circuit
     - Difference
     - Devices that draw it
   * - plain dr_nlatch_1
     - 2.37 fC
     - 1.89 fC through the output pull-ups (up_T, up_F) and 0.50 fC through the precharge devices, whose
       rail that evaluated in the cycle before draws 0.69 fC more and whose rail that evaluates 0.19 fC less
   * - plain dr_platch_1
     - 1.53 fC
     - 0.78 fC through the clocked pfets of the output stage (clk_T, clk_F) and 0.75 fC through the clocked
       heads, mostly (0.72 fC) because the head of the rail that evaluates draws more when that rail did not
       evaluate in the cycle before
   * - schematic dr_nlatch_1
     - 0.36 fC
     - 0.33 fC through the X keeper pfets (keepx_T, keepx_F), the other devices within 0.02 fC
   * - schematic dr_platch_1
     - 0.68 fC
     - 0.44 fC through the interlock pfets (en_T, en_F), 0.10 fC each through the output keepers (keepp_T,
       keepp_F) and the clocked pfets of the output stage

The reset levels are read from the ``balance.dat`` that each run wrote into its ``piece0`` folder. The split
by device was made from a copy of the deck that the run wrote (``piece0.sp`` in
``build/study/SET/CELL/tt_025C_1v80/latch/piece0``, written also where the bench then gave no figure), in
which every VPWR terminal of the cell under test has a 0 V source of its own, each source's current integrated
over the bench's windows. The sums agree with the bench's charges within 0.06 fC. The edits that made those
copies and the sums over them were done by scripts that are not part of the project, so this table cannot be
rebuilt by a command of the package, unlike the other tables of this study.

What the interlock buys and costs
---------------------------------

The interlock makes both latches return to the spacer in every cycle at tt with one latch as load, and
dr_nlatch_1 also with 5 fF. The protocol needs this, and the plain circuits do not do it at the 2 ns clock
with either load, even at tt. It cuts the difference between change and repeat cycles
from 2.37 fC to 0.36 fC (N, one latch), from 10.23 fC to 0.51 fC (N, 5 fF) and from 1.53 fC to 0.68 fC (P, one
latch). For dr_platch_1 with 5 fF it cuts it from 9.01 fC to 2.54 fC, but the cell still misses the spacer
there.

It costs charge in every cycle. On the schematics with one latch as load, a change cycle draws 22.12 fC
instead of 7.02 fC (N) and 24.02 fC instead of 6.88 fC (P), about 3.2 and 3.5 times as much, from 32 devices
instead of 12. Part of the lower NED is this added charge, because NED is divided by Q max. Any charge that is
the same in every cycle, such as that of a CLK buffer of the cell's own, lowers NED in the same way without
making the cell better balanced in fC, and it lowers the share of a planted fault in the same proportion.

Budget for the drain-load fault of dr_xor2
------------------------------------------

The fault plants an nfet as wide as the widest device on X_T, with its drain on X_T and its gate and source on
VGND. Its drain is charged once in every cycle in which X_T falls, by about ΔQ. The charge was measured on
dr_nlatch_1 with one such device added, at tt with one latch as load. In that sequence X_T falls in one repeat
cycle and one change cycle, so ΔQ is the rise of the two means added together. Except in the row without
areas, the planted device has an unshared drain with the areas that the extraction gives a drain of that width
at the end of a diffusion (ad = 0.31 W, pd = 2 (W + 0.31)), and its wiring is left out, so ΔQ is the least
that the drawn device adds. The rows without a planted device are the runs of the results above. The planted
netlists were made and run as follows, with ``w``, ``ad`` and ``pd`` as in the table::

   mkdir -p build/study/netlists
   sed '/^\.ENDS/i XMplant_T X_T VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1984 pd=1.9' \
       lib/cdl/dr_nlatch_1.cdl > build/study/netlists/dr_nlatch_1_plant064.cdl
   sed '/^\.ends/i Xplant x_t VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.9 as=0 ps=0 w=0.64 l=0.15' \
       build/extracted/dr_nlatch_1.spice > build/study/netlists/dr_nlatch_1_plant064.spice
   python3 -m etsdr balance dr_nlatch_1 --corner tt --load latch \
       --netlist build/study/netlists/dr_nlatch_1_plant064.cdl -o build/study/plant064

The other netlists are ``dr_nlatch_1_plant042.cdl``, ``dr_nlatch_1_plant084.cdl``,
``dr_nlatch_1_plant064_noarea.cdl`` (no ``ad`` and ``pd``), run into ``build/study/plant042``, ``plant084``
and ``plant064_noarea``, and ``dr_nlatch_1_plant064.spice``, run into ``build/study/plant064_extracted``.

.. list-table:: Planted nfet on X_T of dr_nlatch_1, tt, one latch as load
   :header-rows: 1
   :widths: 12 26 10 10 10 10 10 12

   * - Set
     - Planted device
     - Q repeat
     - Q change
     - Q max
     - NED
     - ΔQ
     - Hand estimate
   * - schematic
     - none
     - 21.762
     - 22.119
     - 22.149
     - 1.829%
     -
     -
   * - schematic
     - W 0.42, ad 0.1302, pd 1.46
     - 22.057
     - 22.418
     - 22.747
     - 4.406%
     - 0.594
     - 0.598
   * - schematic
     - W 0.64, ad 0.1984, pd 1.9
     - 22.201
     - 22.571
     - 23.050
     - 5.662%
     - 0.891
     - 0.890
   * - schematic
     - W 0.84, ad 0.2604, pd 2.3
     - 22.334
     - 22.707
     - 23.329
     - 6.756%
     - 1.160
     - 1.155
   * - schematic
     - W 0.64, no areas
     - 21.991
     - 22.350
     - 22.613
     - 3.815%
     - 0.460
     - 0.456
   * - extracted
     - none
     - 46.119
     - 46.653
     - 46.852
     - 2.487%
     -
     -
   * - extracted
     - W 0.64, ad 0.1984, pd 1.9
     - 46.613
     - 47.144
     - 47.836
     - 4.493%
     - 0.985
     -

The hand estimate charges the drain from 0 to 1.8 V with the tt parameters of the kit's nfet_01v8: bottom
junction 1.35 fF/um² (mj 0.44, pb 0.729 V), sidewall 0.0367 fF/um on pd minus W, gate-edge junction 0.238
fF/um on W (mjswg 0.8, pbswg 0.956 V) and overlap 0.245 fF/um on W. That is 1.77 fC/um² of drain area, 0.066
fC/um of sidewall and 0.71 fC/um of width. The simulations agree within 0.005 fC, and ΔQ is 1.38 to 1.41 fC
per um of planted width at tt, about 1.39 fC. In every run, NED rose by ΔQ / Q max within 0.06 percentage
points (3.83 points for 0.891 fC on 23.05 fC, 2.01 points for 0.985 fC on 47.84 fC).

The fault is caught with twice the margin when ΔQ / Q max ≥ 2 (1.5% − NED), with NED the clean figure. This
holds when the clean spread comes from the repeat and change cycles, because the cycles in which X_T falls
hold both kinds. If instead the cycles in which X_F falls are the heavier ones, the planted device first
cancels that spread, and the same test needs ΔQ / Q max ≥ 3% whatever the clean NED.

.. list-table:: Largest Q max (fC) for which the planted device raises NED by twice the margin, tt
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - Planted width
     - ΔQ
     - clean NED 0.5%
     - clean NED 1.0%
     - clean spread against the fault
   * - 0.42 um
     - 0.594 fC
     - 29.7
     - 59.4
     - 19.8
   * - 0.64 um
     - 0.891 fC
     - 44.6
     - 89.1
     - 29.7
   * - 0.84 um
     - 1.160 fC
     - 58.0
     - 116.0
     - 38.7

The extracted latches draw 46.9 fC (N) and 48.2 fC (P) in their heaviest cycle at tt with one latch as load.
dr_xor2_1 must therefore meet, on its extracted netlist at tt with one latch as load,
NED ≤ 1.5% − ΔQ / (2 Q max), where ΔQ is 1.39 fC per um of the planted width. At ss the same test holds
with a ΔQ of that corner, which this study could not measure. At a latch's cycle charge of about 47 fC and a
planted width of 0.64 um, that is a clean NED of at most 0.55%. A cell near 1.0% must draw less than 89 fC
per cycle at that width, and a cell whose X_F cycles are the heavier must stay below 30 fC. The fault entry is
to record the clean and the patched NED, so you can check the raise against twice the margin directly.

Open items
----------

Neither latch meets its NED target with one latch as load, and dr_platch_1 gives no figure with 5 fF, at tt on
its extracted netlist because it is too slow and on its schematic because its reset is incomplete. At ss both
latches are too slow for the 2 ns balance clock, so the bench gives no figure for any latch there. These are
known, and they belong to a later change of the circuits (the skewed interlock gates and the sizing of design
review rows 19 and 20). The study is to be run again after that change, at both corners.

ΔQ was measured at tt only, and on a latch rather than on dr_xor2, whose widest device on X_T and cycle charge
are not known yet. Each NED and NSD of a latch rests on four cycles.
