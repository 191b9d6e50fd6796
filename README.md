# Etsdr

Etsdr is a SKY130 library of dual-rail precharge cells, clocked by a single clock phase in the manner of true single-phase clocked (TSPC) logic. Every signal travels on two rails, and every clock cycle charges exactly one rail of each pair, so the charge drawn from VPWR does not depend on the data. You use the cells where a masked datapath must not leak its data through the supply current.

Each cell is a double-height KLayout PCell on the kit's unithddbl site (0.46 um by 5.44 um), with VGND at the top and bottom edges and VPWR in the middle. The Python package `etsdr` holds each circuit once, as a device list, and draws the layout, the CDL netlist and the LEF abstract from it. The drawing places the devices of the cell's placement table on four rows, nfets and pfets of rail T below VPWR, and draws the upper half as the lower half turned by 180 degrees about the cell's centre, with _T and _F exchanged, so the devices and wiring of rail F are an exact image of rail T's. It routes every net on li1 and met1 on tracks: rows 0.34 um apart with the centre line on a row, and the device columns 0.24 um apart. A route reaches a diffusion contact from any track point over its strip. A gate contact sits in the band between the n and p rows, on one of its two track rows or, with a stub of li1 to the nearest row, at the lowest or highest place that keeps clear of the diffusion, and its li1 runs either along the column or across it. The design rules and track constants are kept in `etsdr.layout.rules`, which the router, the access check and the template all read. A device wider than its row (0.42 um for nfets, 0.64 um for pfets) is drawn as equal fingers that share their diffusion, so an nfet must be 0.42 um or a multiple of it, and a pfet 0.42 to 0.64 um or a multiple of such a width. The CDL keeps such a device whole, because sign-off's LVS merges parallel fingers and compares their summed width. A device whose image is not in the device list, such as a fault planted on one rail, is drawn once, where the table places it. The layout guide in `doc/layout.rst` gives the wiring capacitance of both nets of every pair, which must agree within 1%.

The router is a negotiated router that tries the fixed seeds 1 to 8 in turn, each with a limit by count of negotiation passes. A placement that it can't route may be blocked outright, and an exact model of the same grid in OR-Tools CP-SAT (`etsdr.layout.proof`, one worker, a fixed seed and a limit of 5 s of deterministic time) can prove that. It reports `unroutable` (proven), `undecided` (neither proven nor solved within the limit, which counts as not routed) or `feasible`. The filter runs in `etsdr place`, in `make routes` and on the tries of a cell drawn beside a frame, never on a committed placement in CI.

Every cell of one form and drive shares a frame: the precharge, feet, interlock, output stage and keepers around the evaluation network. The frame is placed and routed once, in its source cell (dr_nlatch_1 for the N form, dr_platch_1 for the P form), and kept as a frame record in `etsdr/cells/frames`, which `etsdr frames --write` cuts from the source cell routed whole. The record holds the frame's rows, with `*` where the network stands, and the lower half of each route cut back to the frame's own devices. A cell is drawn with these routes fixed, and the router adds only the network, its joins to the frame, the crossings of the centre line and the pins, which takes about 2 s for a latch. A cell without a table of its own tries network orders beside the frame, narrowest first, from the narrowest width at which the crossing count admits it and up to two columns wider, each through the proof filter before the router. Only where no try routes is the whole cell placed and routed, and the build says which happened. A network inside its row, as in dr_platch_1, only fits a network of the record's width. A net crosses the VPWR rail by the poly of two facing pfet gates of its own, on li1 through a slot that is free of contacts in both pfet rows, or by a poly jumper in an empty pfet column, with a poly contact at the upper row of the gate-contact band at each end. The placement search counts the crossings that a placement needs and offers and refuses one that lacks them. A route record in `etsdr/cells/routes` can still hold a whole cell's routes where routing takes longer than a PCell may, and `make routes` cuts every frame again and routes every cell whole, and compares both with the records.

Signal pins are on li1. Where a pin's net is wired on met1 inside the cell, the LEF gives that met1 as part of the pin. Every pin reaches at least one point on a met2 track of sky130hd (x = 0.23 + 0.46k um) where a block's router can stack the kit's li1-to-met1 contact and met1-to-met2 via, with their met1 0.14 um clear of every other net's met1 and 0.07 um inside the cell's edge. Because the cell's width is a multiple of the track pitch, the point stays on a track when a block flips the cell. The router picks such a point for every pin and draws the li1 from the pin to the track, the contact and the via's met1 pad there, so that OpenROAD's detailed router finds the pad on a met2 track as its access point. `etsdr build` refuses a cell in which `etsdr.layout.access` finds a pin without such a point.

## Building

You need Python 3.11 or later, a SKY130 PDK (sky130A) under `PDK_ROOT` and the tools listed below. To install the package and build every view of every drawn cell, run this from the top of the repository:

```
pip install -e ".[test]" && make views
```

`make views` draws each cell into `build/` (GDS, CDL and LEF, one job per cell), extracts the layouts with `signoff extract` into `build/extracted`, and characterises each cell at tt_025C_1v80 and ss_100C_1v60 with ngspice on those netlists, one process per cell and corner. The characterisation writes `build/liberty/etsdr_CORNER.lib` and a Verilog model per cell in `build/verilog`. CDL, LEF, Liberty and Verilog are also committed in `lib/`, and sign-off holds the committed files equal to the ones just built. After a change to a cell, `make lib` copies the new views into `lib/`. The GDS stays in `build/gds` and is never committed.

The datasheets in `doc/datasheets` quote the Liberty files and the bench figures of the last sign-off run. After `make signoff`, `make docs` writes them again.

To run the tests:

```
make test
```

## Cells

The table lists the cells that are drawn so far. `etsdr list` prints every cell and drive of the specification, with its state, its area from the committed LEF and its CLK capacitance from the committed typical Liberty.

| Cell | Form | Inputs | Outputs | Function of the true rail |
|---|---|---|---|---|
| dr_nlatch_1 | N (evaluates while CLK is high) | D_T, D_F | Q_T, Q_F | Q = D |
| dr_platch_1 | P (evaluates while CLK is low) | D_T, D_F | Q_T, Q_F | Q = D |

The cells are specified at tt_025C_1v80 and ss_100C_1v60 only, with the 2 ns clock of the balance benches (signoff/pending lists both latches as too slow for it at ss), and they hold their values through 500 ns phases at ss, 1.60 V and 125 C. Other supplies and temperatures are not specified; at ss, 1.60 V and -40 C both latches fail the 4 ns triangular clock.

Every cell also has CLK, VPWR and VGND. Liberty and Verilog model an N-form cell as a flip-flop on the rising edge of CLK and a P-form cell as one on the falling edge, with Q_T as IQ and Q_F as IQN. Each output returns to the spacer in every cycle, which neither model shows.

The delay tables are indexed by the CLK transition (20% to 80%) and the load on the output. They hold the delay with the other rail of the pair at the lightest load, as sign-off compares them. Both rails of a pair are reset before either evaluates, so with equal loads on both rails a cell is slower than its table says. Leave that margin in a block's timing. The cells are specified for CLK transitions up to 0.4 ns, the last index of the tables, and dr_platch_1 fails at the 2 ns clock with slower edges. Setup and hold tables have one dimension, the CLK transition, and a data transition fixed at the output slew of the partner latch that drives the cell in a pipeline. Setup is negative and hold positive, because evaluation starts only once the reset interlock has fired and ends only once an output has switched.

## Command line

| Command | What it does |
|---|---|
| `etsdr build CELL --drive N [--corner tt,ss] -o DIR` | draws the cell and its partner latch, extracts them with `signoff extract` inside DIR, characterises the cell and writes GDS, CDL, LEF, Liberty, Verilog and the datasheet into DIR; `--layout-only` stops after GDS, CDL and LEF, and `--circuit FILE` (with `--layout-only`) draws a changed circuit of the cell from a Python file |
| `etsdr place CELL --drive N [--columns C] [--candidates K] [--widths W] [--tries T] [--network-last] [-j J] [--proof-limit S] [--dry-run]` | searches column orders of the lower half with a fixed seed and a limit by count, then tries them narrowest first: at each of at most W widths it runs the proof filter on the best K orders (`--candidates`), routes those that it does not prove unroutable, J side by side, and stops at the first that routes, which it writes into the cell's placement table; `--network-last` keeps the network devices at the end of their row, as a frame needs |
| `etsdr routes [CELL_DRIVE ...] [--write] [-j J]` | routes every drawn cell again from its placement table and compares the result with its route record (`same`, `differs`, `stale` or `no record`); it exits with 1 on a difference, a stale record or a cell that does not route, and prints the proof filter's verdict on such a cell; `--write` writes the records |
| `etsdr frames [FRAME ...] [--write] [-j J] [--records DIR]` | routes the source cell of each frame (nform_1, pform_1) whole, cuts the frame record from it and compares it with the committed one (`same`, `differs in ...` or `no record`); it exits with 1 on a difference or a source cell that does not route; `--write` writes the records |
| `etsdr char [CELL_DRIVE ...] [--corner tt,ss] [-o DIR]` | characterises cells on DIR/extracted and writes DIR/liberty and DIR/verilog (default: every drawn cell into build) |
| `etsdr balance CELL_DRIVE [--corner tt,ss] [--load latch,max,both]` | runs the balance bench and prints Q min, Q max, the mean charge of repeat and change cycles, NED, NSD, the target and the verdict; it exits with 1 when a target is missed or a run fails |
| `etsdr datasheet [CELL_DRIVE ...]` | writes the datasheets into build/datasheets |
| `etsdr list` | every cell and drive, drawn or not, with its area and CLK capacitance |
| `etsdr block chain [-o DIR] [--build DIR]` | writes the netlist of the chain block, in which every drawn cell sits between latches of the other form and kit NANDs and flops take single true rails, and routes it with OpenROAD-flow-scripts (`FLOW_HOME`) on sky130hd in build/block/chain, with the LEF from lib/lef and the GDS from build/gds, or both from DIR; it fails when the detailed router leaves a violation or a net on an etsdr data pin holds a pin or buffer that the netlist does not put there. `etsdr block mult4` is not built yet |

CELL is the base name, as in `etsdr build dr_nlatch --drive 1 -o build`, and CELL_DRIVE the full name, as in `dr_nlatch_1`. An unknown cell, drive or corner, a drive that is not drawn yet, a missing tool, a missing `PDK_ROOT` or a `PDK` other than sky130A stops the command with exit code 2, and nothing is written into DIR. Builds into different folders do not touch each other, because extraction writes only inside DIR.

From Python, `etsdr.Library()` is the KLayout library named etsdr:

```python
import etsdr

lib = etsdr.Library()
cell = lib.create_cell("dr_nlatch", {"drive": 1})
```

The cell is drawn in `lib.layout()`. In KLayout's editor the PCells appear in the library browser once a macro has called `etsdr.Library()`.

## Tools

Besides the Python packages, the project needs these programs on `PATH`:

| Tool | Used for |
|---|---|
| signoff | judges the library (DRC, LVS, LEF, abutment, Liberty and Verilog against fresh simulation, and the specification's figures), and extracts the layouts |
| magic, netgen | extraction and LVS, run by signoff |
| klayout | the kit's DRC deck, run by signoff |
| ngspice | characterisation, the benches and the retention run |
| openroad, yosys, make | the chain block, through OpenROAD-flow-scripts, whose flow folder `FLOW_HOME` must name |

## The chain block

Until the multiplier mult4 is routed, the routed block is `chain`, which `make block` (`etsdr block chain`) writes and routes. Each of its four lanes runs every drawn cell twice, and each cell sits between latches of the other form, one on each input pair and one on each output pair, so no cell is fed by its own form and no two of its inputs are tied. The true rails at the end of the lanes feed kit NANDs (sky130_fd_sc_hd__nand2_1) into kit flip-flops (sky130_fd_sc_hd__dfxtp_1), and the false rails leave as ports. The flow places the cells on the even rows of a sky130hd floorplan with the site unithddbl beside unithd, puts the block's pins on its top and bottom edges on met2 (met3 pins on the side edges left met3 spacing faults beside them that only the GDS check found), builds the clock tree from the kit's clock buffers and keeps every dual-rail net dont_touch, because a buffer on one rail would break both the protocol's timing and the balance. The run fails when the detailed router leaves a violation, when a report it reads is missing or cannot be parsed, or when a net on a data pin of a cell in `6_final.odb` holds anything that the netlist does not put there. Sign-off's routed check reads `6_final.odb` and `6_final.gds` of the run.

`make signoff` runs `signoff run signoff/etsdr.toml`. The library is signed off only when the last line of that run is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every check that failed is on the pending list in `signoff/pending`, which is not a sign-off.

Sign-off runs three benches of the project on every cell at both corners: `balance_CELL` and `balance_max_CELL` (the charge of every input transition with one partner latch or max_capacitance as the load) and `margins_CELL` (clock load, early evaluation from power-up, keeper upsets and a slow triangular clock). `make retention` holds every held node through 500 ns phases at ss, 1.60 V and 125 C and writes `build/retention/report.md`; it is not part of CI.

`make layout-doc` writes the layout guide `doc/layout.rst` from the build notes in `build/layout` and the netlists in `build/extracted`, and fails when a pair over 1% is not in the pending list. `make cases` draws the changed circuits in `tests/cases/generator` with `etsdr build --circuit`, judges each by sign-off's drc and lvs with `signoff/cases.toml`, a configuration that lists only the case's cell, extracts a clean case and compares the wiring capacitances of its pairs against 1%, and writes `doc/generator_cases.rst`. A case with a device without a twin, such as a planted fault, has its pairs reported but not judged, because that device loads one net of a pair alone. The last run took 45 minutes on 8 cores, most of it in the nframe_xor2 case, whose tries beside the frame and whole-cell placements each run the proof filter and then up to eight seeds, so `make cases` is not part of CI.

`.ci/run` installs the package, checks the tools and `FLOW_HOME`, draws every cell from its source and frame record, extracts and characterises it, routes the chain block with `make block`, runs `make test`, then the whole sign-off, compares the committed datasheets with the ones written from that run, checks the pair capacitances against the pending list, and prints the pending list and the time of each step.
