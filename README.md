# Etsdr

Etsdr is a SKY130 library of dual-rail precharge cells, clocked by a single clock phase in the manner of true single-phase clocked (TSPC) logic. Every signal travels on two rails, and every clock cycle charges exactly one rail of each pair, so the charge drawn from VPWR does not depend on the data. You use the cells where a masked datapath must not leak its data through the supply current.

Each cell is a double-height KLayout PCell on the kit's unithddbl site (0.46 um by 5.44 um), with VGND at the top and bottom edges and VPWR in the middle. The Python package `etsdr` holds each circuit once, as a device list, and draws the layout, the CDL netlist and the LEF abstract from it. The drawing places the devices of the cell's placement table on four rows (nfets and pfets of rail T below VPWR, their mirror images for rail F above it) and routes every net on li1 and met1.

Signal pins are on li1. Where a pin's net is wired on met1 inside the cell, the LEF gives that met1 as part of the pin, and every pin keeps at least one place on its li1 where a block's router can drop a contact clear of the cell's other met1.

## Building

You need Python 3.11 or later and a SKY130 PDK (sky130A) under `PDK_ROOT`. To install the package and build the views of every drawn cell, run this from the top of the repository:

```
pip install -e ".[test]" && make views
```

`make views` draws each cell into `build/` (GDS, CDL and LEF, one job per cell). The CDL and LEF are also committed in `lib/cdl` and `lib/lef`, and sign-off holds the committed files equal to the ones just built. After a change to a cell, `make lib` copies the new views into `lib/`. The GDS stays in `build/gds` and is never committed.

To run the tests:

```
make test
```

## Cells

The table lists the cells that are drawn so far. `etsdr list` prints every cell and drive of the specification, with its state and its area from the committed LEF.

| Cell | Form | Inputs | Outputs | Function of the true rail |
|---|---|---|---|---|
| dr_nlatch_1 | N (evaluates while CLK is high) | D_T, D_F | Q_T, Q_F | Q = D |
| dr_platch_1 | P (evaluates while CLK is low) | D_T, D_F | Q_T, Q_F | Q = D |

Every cell also has CLK, VPWR and VGND. Liberty, Verilog models and datasheets are not made yet, because they come with characterisation.

## Command line

| Command | What it does |
|---|---|
| `etsdr build CELL --drive N -o DIR` | draws one cell and writes DIR/gds, DIR/cdl and DIR/lef |
| `etsdr list` | every cell and drive, drawn or not, with its area |
| `etsdr balance`, `etsdr block` | not built yet |

CELL is the base name, as in `etsdr build dr_nlatch --drive 1 -o build`. An unknown cell, drive or corner, a drive that is not drawn yet, a missing `PDK_ROOT` or a `PDK` other than sky130A stops the command with exit code 2, and nothing is written into DIR.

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
| signoff | judges the library (DRC, LVS, LEF, abutment and the specification's figures) |
| magic, netgen | extraction and LVS, run by signoff |
| klayout | the kit's DRC deck, run by signoff |
| ngspice | the benches of the specification, run by signoff |

`make signoff` runs `signoff run signoff/etsdr.toml`. The library is signed off only when the last line of that run is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every check that failed is on the pending list in `signoff/pending`, which is not a sign-off.

`.ci/run` installs the package, checks the tools, builds every cell from source, runs `make test` and then the whole sign-off, and prints the pending list and the time of each step.
