Design review
=============

Two design reviews of the plan came before the cells were drawn, and each worked concrete cases through it.
The table keeps every case that could be shown, with its severity, the change it led to and the test or run
that covers it. A row whose test belongs to a later part of
the library says so and stays open until that part exists. Open rows that gate sign-off also stand in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - The clocked nfet of the output stage shared by both rails joins Q_T to Q_F through two conducting
       nfets for the whole hold phase (about 0.9 V on both outputs of a rough dr_xor2_1).
     - critical
     - Each rail has its own clocked device in the output stage (clk_T, clk_F in both forms).
     - The device lists and LVS of every cell, and sign-off's logic check of dr_nlatch_1 and dr_platch_1
       at tt and ss, which holds Q_T and Q_F within 10% of the rails that the Verilog model and the
       Liberty function give at each of its 19 steps, at both levels of CLK.
     - closed
   * - 2
     - The interlock gate trips near half the supply, so a repeated value is not fully reset before
       evaluation, and the residue grows with load (NED 0.2% at 1 fF, 5.1% at 15 fF).
     - high
     - The interlock gate is skewed, NED is gated at one latch and at max_capacitance, and
       ``etsdr balance`` prints repeat and change cycles apart.
     - Specification rows ned and ned_max_load of every cell, and the balance study. After extraction at tt
       NED is 2.49% and 2.18% for dr_nlatch_1 (one latch, 5 fF) and 1.82% for dr_platch_1 (one latch;
       with 5 fF the cell is late), and at ss neither latch finishes within the 1 ns phase, so the rows
       stay pending (review row 19).
     - open
   * - 3
     - A clock-pin limit of 5.4 fF for every cell cannot hold for the two-output cells (8 to 10 fF).
     - high
     - The limit is set per output pair (3, 4 and 6 times the CLK of sky130_fd_sc_hd__dfxtp_1 at drives 1,
       2 and 4).
     - Specification rows clock_cap, with characterisation. A schematic simulation of the latches at tt,
       outside the project's benches, gave 3.16 fF (dr_nlatch_1) and 3.41 fF (dr_platch_1) against
       5.38 fF.
     - open
   * - 4
     - The Z keeper of dr_platch_1 fights the weak pfet stack at ss, so the cell never evaluates within the
       clock-pin limit.
     - high
     - The Z keeper (X keeper in the N form) is cut by ENB (EN) while evaluation is enabled. The outputs
       keep only the level that no reset has to fight: a pfet gated by the other output holds a P-form
       output high, and an nfet gated by the other output holds an N-form output low. A schematic
       simulation outside the project's benches showed that a pull-down keeper on a P-form output, even 0.42 by 2 um, is stronger at half supply
       than the reset stack, and the template allows no longer device for a weak keeper.
     - Specification rows clock_cap and slow_clock of dr_platch at ss. The margins bench gives no figure at
       ss yet, because dr_platch_1 does not finish evaluating within the 1 ns phase there (review row 20).
     - open
   * - 5
     - mult4 does not hold every row cell, and a cell added with loose outputs is removed by the flow.
     - high
     - The generator picks drives by load and keeps dr_and2, dr_xor3 and dr_maj3 in the first row; a unit
       test holds the netlist's cell set equal to the library.
     - The routed check and the unit test of the block generator, with mult4.
     - open
   * - 6
     - A planted drain load of 0.42 um on dr_xor2 adds only 0.6 to 0.9 fC to cycles of 46 to 63 fC, so a
       well balanced cell hides the fault.
     - high
     - The planted nfet is as wide as the widest device on X_T, and the balance study budgets the charge
       per cycle so that it raises NED by at least twice the margin.
     - The fault entry on ned_dr_xor2_1, with dr_xor2.
     - open
   * - 7
     - A patch that joins the tail to VGND removes the interlock device too, so the named fault (the
       clocked foot alone) can escape.
     - high
     - The patch shorts only the CLK-gated foot device, and the early bench starts from the power-up state.
     - The fault entry on early_dr_xor2_1, with dr_xor2.
     - open
   * - 8
     - Setup and hold tables of 5 by 5 need about 32,000 transients for the first release.
     - high
     - Constraint tables of one dimension, no benches in the characterise step, and a printed transient
       count.
     - CI step times. The characteriser runs 386 transients for each latch and corner and prints the
       count, and the characterise step is timed in every CI run.
     - closed
   * - 9
     - One bench session per cell takes about 45 minutes per corner for dr_fa_pp.
     - high
     - Three benches per cell side by side, recorded input waveforms, one slow-clock visit per value and a
       2 ns balance clock.
     - CI step times. Each latch has its three benches, each one ngspice session per corner with the
       partner latch recorded once, and the whole sign-off run with them is timed in every CI run. The
       long sequences of the three-input and two-output cells are not run yet, because those cells are
       not drawn.
     - open
   * - 10
     - A CI budget summed to exactly 60 minutes on 8 cores, with no step named on failure.
     - high
     - The whole run is budgeted at 20 minutes on 8 cores, and ``.ci/run`` prints the time of every step
       and names a step that fails.
     - The CI report of every run.
     - closed
   * - 11
     - ``etsdr build -o DIR`` outside the repository has no configuration for extraction, and inside it two
       builds clobber each other.
     - medium
     - The layout folder is a [vars] entry set with -D, and extraction writes inside DIR.
     - The test of two extractions side by side into temporary folders outside the repository, each
       netlist holding its own cell's devices, with build/signoff left untouched.
     - closed
   * - 12
     - In a two-output cell the output that should stand still returns to the spacer, which the arcs check
       reads as a disturbance.
     - medium
     - Those setup and hold items are 'tool:' rows, and the project's own constraint bench stands in.
     - The constraint bench's tests, with the two-output cells.
     - open
   * - 13
     - The balance fixture of two switched capacitors gives the same figures in the wrong window.
     - medium
     - The two capacitors charge on opposite edges, 3.6 and 5.4 fC in the right window and 0 and 9.0 fC in
       the wrong one.
     - The balance bench's fixture test (3.6 and 5.4 fC, NED 33.3%) and its deliberate test bug, which
       moves the window to the falling edge and is caught.
     - closed

Second review
-------------

The second review read the plan and the specification and simulated nothing, so each case was first run on
its own where the cell exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 14
     - The interlock cuts off its own evaluation. When ENB rises (EN falls), the head of the evaluated rail
       turns off while its Z (X) node may still be moving, and the keeper that ENB (EN) turns on can pull it
       back, so only the interlock's delay lets evaluation finish.
     - high
     - A schematic simulation of both latches at ss, 1.60 V, 100 C with 0 to 10 fF added on EN and ENB,
       outside the project's benches, found that
       evaluation finished in the first plan, but that the evaluated node then floated at 0.96 to 0.98 of
       the supply and that the cut moved with the interlock's delay. Each rail now has a hold device in
       parallel with the interlock device, gated through an inverter from its own X (Z) node, so the foot
       stays on once the node has switched. The X (Z) keeper takes the same inverter and is cut by EN
       (ENB), so it never acts on the evaluated node. The hold device is not gated by the output, because
       the output still holds the previous value when evaluation starts and would skip the spacer.
     - The rows interlock_swing, interlock_idle and interlock_outputs of both latches in the project's
       own configuration. Their bench holds a 20 ns evaluation phase on the extracted cell at both corners
       and reads the evaluated node at its end. The runs with a slowed interlock were schematic only,
       because an extracted cell has no place to add load on EN.
     - closed
   * - 15
     - A network whose rails load its inputs unequally (B_T on two gates, B_F on one) unbalances the latch
       that drives it, and no row measures it, because the benches drive inputs from ideal sources.
     - high
     - The balance bench will integrate the charge of each input source, and the difference between the two
       rails of an input pair is limited so that the driving latch still meets its NED target. The two
       inputs of each latch gate one device each, of equal size, in mirror-image halves.
     - The input-charge figure of the balance bench, not built yet.
     - open
   * - 16
     - dr_nlatch_4 drives broadcast lines whose receivers are all N form, so they can take the old bit at
       the rising edge.
     - high
     - The block generator will reject a connection between two cells of the same form, and each
       dr_nlatch_4 line feeds a dr_platch for every partial-product cell.
     - A unit test of the block generator, with mult4.
     - open
   * - 17
     - dr_inlatch is measured as if a dr_nlatch drove its static input, which hides the leak of its
       inverter, and its setup and hold come from one data slew only.
     - medium
     - Its balance bench will drive D with a static waveform that changes only with the value, and its
       constraints will be characterised over a range of data slews that covers the kit's gates.
     - The benches of dr_inlatch, not built yet.
     - open
   * - 18
     - mult4 holds one dr_fa1, so the routed check can never see both of its drives.
     - medium
     - The last bit-7 sum will use a second dr_fa1 instead of an XOR with crossed rails, and the generator
       will give one instance drive 1 and the other drive 2.
     - The routed check and the unit test of the block generator, with the second-wave cells.
     - open

Review of the amended latches
-----------------------------

The latches changed after the plan (the hold device, the keepers and the output keepers), so the amended
circuits went through a design review of the same kind, on schematic netlists without layout parasitics. Its
runs are outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 19
     - Neither latch meets its NED target. At tt with one latch as load NED is 1.95% (dr_nlatch_1) and 2.25%
       (dr_platch_1) against 1.5%, and with 5 fF on each output 3.77% and 8.09% against 3%. Cycles that
       repeat a value draw 1.39 fC (N) and 2.57 fC (P) less than cycles that change it, because evaluation
       starts while the old output is at 0.082 V (N) or 1.538 V (P). The interlock gates are of minimum
       size and trip at 45% (NOR) and 42% (NAND) of the supply instead of 20% and 80%.
     - critical
     - The interlock gates are to be skewed to the planned trip points, with the weak side built from
       stacks of minimum-length devices (the template allows L = 0.15 um only), and sized together with the
       keepers and the evaluation time. A trial with longer devices brought NED to 0.12% to 0.17% (N) and
       1.48% and 3.04% (P), at 52% more charge per cycle.
     - Specification rows ned and ned_max_load of both latches and the balance study. After extraction at tt
       NED is 2.49% (dr_nlatch_1) and 1.82% (dr_platch_1) with one latch as load.
     - open
   * - 20
     - dr_platch_1 does not evaluate within the 1 ns phase of the 2 ns balance clock at ss with 5 fF on each
       output. At ss, 1.60 V, -40 C both outputs stay at 1.57 and 1.50 V through the hold on every change of
       value, and at ss, 100 C evaluation takes 915 ps.
     - high
     - The unclocked devices of the P path are to be widened, and the clocked ones only moderately. A trial
       (up, net, en and hold at 1.26 um, clk at 1.0 um, foot at 0.84 um) took 817 ps with a clock pin of
       4.97 fF.
     - Specification rows ned_max_load and slow_clock of dr_platch. After extraction dr_platch_1 is late
       with 5 fF per output at tt, its CLK-to-output delay at ss is 1.31 to 1.36 ns in its Liberty, and the
       balance and margins benches give no figure at ss.
     - open
   * - 21
     - With 2 ns clock edges at ff, 1.95 V, 125 C, the rising edge recharges the low output of dr_platch_1 to
       1.03 V through the clocked pfet of the output stage while Z is discharged, and nothing pulls it back
       during the hold. At tt and ss it stays at 0.08 and 0.04 V, so the two sign-off corners do not show it.
     - medium
     - A low-side half keeper that is on only while CLK is high, budgeted together with case 20 against the
       clock pin limit, and ff corners added to the slow-clock bench.
     - The slow-clock bench at ff, not built yet.
     - open
   * - 22
     - The weak pull-up keeper of dr_nlatch_1 had a length of 1 um, which the template does not allow.
     - low
     - The keeper is gone. The N-form output keeps only its low level through the nfet gated by the other
       output, and held its high level through a 1 us hold at ss and ff, 125 C in a schematic simulation.
     - The device-list test that every length is 0.15 um.
     - closed

Review of the amended layout and block plan
-------------------------------------------

The layout generator was amended to draw the upper half of every cell as the lower half turned by 180
degrees, and the cases of this review were worked on that plan. Rows 23 to 26 are its findings 14, 15, 17 and
16 in the design review of the architecture, section "Review of the amended layout and block plan". Row 27 is
the probe block behind the pin-access rule of the architecture's section "Layout generator".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 23
     - A turn that exchanges every _T and _F net gives rail F the network f(!x), which is !f(x) only for
       self-dual functions. dr_xor2 would compute A ^ B on both rails, and dr_and2 would stick at the spacer
       when A and B differ.
     - critical
     - The turn carries the cell's net map (``Cell.image``): _T and _F are exchanged unless the cell's module
       maps an input otherwise in ``IMAGE``. A device is drawn turned only where the device list holds its
       image under that map, with the same size. Both latches exchange every pair. The maps of dr_xor2 and
       dr_ha, and the matched wiring of networks with no symmetry, come with those cells.
     - LVS and sign-off's logic check of both latches, and the image tests of the generator, which turn
       each drawn layout by 180 degrees and compare every drawn layer and the labels of each pair.
     - open until the cells without a symmetric network are drawn
   * - 24
     - The planted faults on one rail of dr_xor2 (an extra drain nfet, a shorted foot) cannot be drawn by a
       generator that draws every route again for the twin.
     - high
     - A device without a turned image in the device list is placed by the table once, with a diffusion of
       its own, and wired after the image, from the routes of its nets.
     - The generator test that draws dr_nlatch_1 with one extra nfet on X_T and counts its gate once.
       The same circuit as a generator case, drawn by ``etsdr build`` and judged by sign-off's drc and
       lvs, is not routed yet and stands in the pending list. The [[fault]] entries on dr_xor2 come with
       that cell.
     - open until the faults of dr_xor2 exist
   * - 25
     - Turned pins put the two pins of a pair at x and W - x. With pins near the cell's edges, one rail of
       every routed pair is longer by about two cell widths.
     - high
     - The router charges a pin's access place by its distance from the centre column, so the pins of a
       pair sit as near the centre as access allows. The wiring capacitance of every pair is measured on the
       extracted netlist and a pair that differs by more than 1% is listed as open.
     - The pair table of the layout guide, written by ``make layout-doc``, and the block balance study
       after the first release.
     - open
   * - 26
     - The first release has 11 N-form variants and 2 P-form ones, so a pipeline that alternates forms and
       holds each cell once cannot exist, and tying inputs together makes xor2(A, A) constant.
     - high
     - The chain block holds every cell and drive at least once, feeds each input pair from a latch of the
       other form of its own and latches each output pair.
     - The chain netlist's unit tests (the set of cells, no cell fed by its own form, no input tied or
       undriven) and sign-off's routed check on the chain block.
     - closed
   * - 27
     - A probe block of eight latches with kit cells, placed and routed by OpenROAD-flow-scripts, left 13
       met1 violations in the detailed router, every one inside dr_platch_1. The pins D_T and D_F sat in a
       met1 pocket of about 0.54 by 0.305 um that no met1 track across the pin fits, and a via to met2 on
       the Q_F strip had only 0.28 um between two other nets' met1.
     - high
     - Every pin reaches a point on a met2 track where the kit's contact and via fit stacked with 0.14 um
       of met1 clear of every other net. The router keeps such a place free for every pin and draws the
       li1 from the pin to the track, and the build refuses a cell without one.
     - The access test on the drawn layout of every cell in its four placements, with a case 5 nm past the
       clearance and a pin between tracks, and the chain block's detailed route.
     - closed

Review of the router on tracks
------------------------------

The layout generator moved from a 70 nm grid to routing tracks, with an exact model of the same grid as a
filter and route records for the library's cells. Rows 28 and 29 are the probes behind that change, and rows 30
to 32 are findings 22, 26 and 28 of the architecture's design review (sections "Review of the track router,
timing views and block balance" and "Review of the router on tracks and the frames").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 28
     - On the 70 nm grid, where every li1 point clashes with 26 others, dr_nlatch_1 routed with one seed of
       four in 140 to 240 s, ``create_cell`` took 127 s, and three of the four changed circuits were not drawn
       after about 2,000 s each.
     - high
     - li1, met1 and contacts lie on rows 0.34 um apart with the centre line on a row, and on the device
       columns 0.24 um apart. The pitches come from the kit's rules in ``etsdr.layout.rules``, which the
       router, the access check and the template read. A gate contact sits on one of the two rows of the
       band between the device rows or, with a stub to its row, at the band's lowest or highest place, with
       its li1 along the column or across it. A pin stub is at least as long as li.6 needs alone. The
       negotiation tries eight seeds, raises the price of a conflict by 10% a pass, and reserves room only
       around diffusion contacts, because gate contact places cover the whole channel.
     - The pitch tests (each pitch against its rules, and 5 nm short of them), drc and lvs of both latches
       in every CI run, and the routing times that ``etsdr routes`` prints.
     - closed
   * - 29
     - A gate column that holds an n gate and a p gate of two nets needs two gate contacts in a band that
       holds two track rows, whose li1 pads then clash. dr_nlatch_1's 14-column table had three such
       columns.
     - high
     - The placement search charges each such column as 20 columns of wiring, and charges the square of the
       nets that pass a column edge of the lower half beyond three. The table of dr_nlatch_1 that
       ``etsdr place dr_nlatch --drive 1 --network-last -j 4`` wrote has no such column and is 13 columns
       (15 sites) wide.
     - The placement tests, and that run of ``etsdr place``.
     - closed
   * - 30
     - Route records saved no CI time, because CI routed a recorded cell again.
     - high
     - A route record in ``etsdr/cells/routes`` carries digests of the device list, the table and the grid,
       so a record that no longer fits stops the build. The latches are now drawn from their frame records
       (row 33) in about 2 s each, so they need no route record. ``make routes`` routes every cell again and
       compares any records, outside CI.
     - The record tests (a round trip, stale and garbled records, ``etsdr routes`` on a same and a changed
       record), and the drawing step of every CI run.
     - closed
   * - 31
     - The exact model, measured on strict tracks, proved dr_nlatch_1's committed placement unroutable, so as
       a filter it would refuse the only N-form placement drawn.
     - high
     - The model holds every unit that the router may use, off-row gate contacts and their stubs included,
       and leaves out what it can't state exactly (the wiring of devices without a twin), so that it stays
       a relaxation of the router.
     - The filter's tests: it proves no committed placement unroutable, it proves a hand-made one
       unroutable, a tiny limit gives undecided, and the routes of dr_platch_1 solve the model.
     - closed
   * - 32
     - The model can't prove a placement routable, so as a filter before every route it would spend its
       whole limit on every good placement.
     - medium
     - The filter runs in ``etsdr place`` (on each candidate, side by side with ``-j``) and in ``make routes``
       (on a cell that the router fails), with 5 s of deterministic time, never on a committed placement in
       CI. A placement that it neither proves nor solves is reported as undecided and counts as not routed.
     - The CI drawing step, and the filter's verdicts in the output of ``etsdr place``.
     - closed

Review of the frames and the crossings of the centre line
---------------------------------------------------------

Every cell of a form was placed and routed whole, so a change to a network or a size started the whole
search again, and the N frame with a dr_xor2 network found no placement under 20 columns that leaves every
net a way across the centre line. Row 33 is that case. Rows 34 to 39 are findings 24, 25, 27 and 29 to 31 of
the architecture's design review (sections "Review of the router on tracks and the frames" and "Review of
the crossings of the centre line").

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 33
     - Each cell was placed and routed whole: the one-device networks of the latches cost a 14-column
       search, and three of the four changed circuits were not drawn after about 1,900 to 2,200 s each.
     - high
     - The frame of each form and drive is routed once in its source cell (dr_nlatch_1, dr_platch_1) and
       kept as a frame record in ``etsdr/cells/frames``, cut back to the frame's own devices below the
       centre line. A cell routes only its network, the joins, the crossings and the pins with the frame's
       routes fixed, and routes the whole cell only if that fails. Where the frame stands in the middle of
       the cell, its legs to the centre line are kept too.
     - The frame tests (cut, prune, shift, the frame in the middle, garbled and stale records, ``etsdr
       frames``), both latches drawn with their frames kept in every CI run, and ``make cases``.
     - closed
   * - 34
     - Finding 24: the imaged input routes of a network with no function symmetry (dr_and2, dr_nand2, the
       carries) land on gates of other nets.
     - critical
     - Not built yet. The router routes such nets as images, so dr_and2 must not be drawn before the
       inputs of such a network are routed in the upper half as nets of their own.
     - The logic check and lvs of dr_and2, once it is drawn.
     - open
   * - 35
     - Finding 25: a frame routed at the latch's width fixes the crossings of CLK at x and W - x, which move
       with the cell's width.
     - high
     - A frame record keeps only the part of each route below the centre line, and each cell routes its
       crossings again, except where the frame stands in the middle, where the turn maps it as in its source
       cell.
     - The frame tests, and the nlatch_extra_nfet generator case.
     - closed
   * - 36
     - Finding 27: A_T and A_F of dr_xor2 are each their own image, so the turn matches neither to the other.
     - high
     - Not built yet. The pair rule on extracted wiring judges the pair once dr_xor2 is drawn, and the
       nframe_xor2 generator case reports it where it draws.
     - The nframe_xor2 generator case.
     - open
   * - 37
     - Finding 29: a jumper in the gate column next to the end of a pfet diffusion strip breaks poly.4.
     - high
     - A jumper sits only in a contact column whose gate columns on both sides hold no gate in any of the
       four rows, and every poly shape keeps poly.4 from every diffusion.
     - The jumper tests (a gate beside the slot, a diffusion 5 nm nearer), and drc of dr_nlatch_1 in every
       CI run, whose CLK crosses by two jumpers (grid columns 6 and 20).
     - closed
   * - 38
     - Finding 30: a jumper's contact low in the band comes too near a gate contact beside it.
     - medium
     - The contacts sit at the upper row of the band, and no gate may stand beside a jumper, because an
       nfet gate's lowest contact would still come nearer than poly.2 allows.
     - The jumper tests.
     - closed
   * - 39
     - Finding 31: a jumper's column counted as an li1 crossing as well.
     - medium
     - The crossing count counts each free slot once, as an li1 crossing or a jumper.
     - The crossing counts of four hand placements in the jumper tests.
     - closed


Review of the balance sequence
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 40
     - An order-two sequence hides charge carried into the next cycle: dr_platch_1 showed 0.40%.
     - high
     - Order three. dr_platch_1 misses 1.5% (signoff/pending).
     - The sequence tests; ``make signoff``.
     - open
