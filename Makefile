# Etsdr build targets
PYTHON ?= python3
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
OUT ?= build

drive_of = $(lastword $(subst _, ,$(1)))
base_of = $(patsubst %_$(call drive_of,$(1)),%,$(1))

.PHONY: cells extract char views lib datasheets docs layout-doc test signoff block retention cases routes

# draw every drawn cell into build/, one job per cell
cells:
	@cells="$$($(PYTHON) -m etsdr list --drawn)" || exit 1; \
	test -n "$$cells" || { echo "make cells: etsdr list --drawn printed no cell" >&2; exit 1; }; \
	echo "make cells: building" $$cells "with $(JOBS) jobs"; \
	$(MAKE) --no-print-directory --keep-going -j$(JOBS) $$(printf 'cell-%s ' $$cells)

cell-%:
	@$(PYTHON) -m etsdr build $(call base_of,$*) --drive $(call drive_of,$*) --layout-only -o $(OUT)

# extract every drawn cell as sign-off does; the netlists land in build/extracted
extract:
	signoff extract signoff/etsdr.toml -D out=$(OUT) -j $(JOBS) --out $(OUT)/extract --to $(OUT)/extracted

# characterise every drawn cell at both corners and write Liberty and Verilog
char:
	$(PYTHON) -m etsdr char -o $(OUT) -j $(JOBS)

# draw, extract and characterise
views: cells
	$(MAKE) --no-print-directory extract char

# copy the built views over the committed ones; sign-off compares the two in CI
lib: views
	@mkdir -p lib/cdl lib/lef lib/liberty lib/verilog
	@for cell in $$($(PYTHON) -m etsdr list --drawn); do \
	  cp $(OUT)/cdl/$$cell.cdl lib/cdl/ && cp $(OUT)/lef/$$cell.lef lib/lef/ && \
	  cp $(OUT)/verilog/$$cell.v lib/verilog/ || exit 1; \
	  echo "make lib: copied the CDL, LEF and Verilog of $$cell into lib"; \
	done
	cp $(OUT)/liberty/etsdr_*.lib lib/liberty/

# datasheets quote the bench figures of the last sign-off run
datasheets:
	$(PYTHON) -m etsdr datasheet -o $(OUT) --signoff $(OUT)/signoff/etsdr

docs: datasheets
	@mkdir -p doc/datasheets
	cp $(OUT)/datasheets/*.md doc/datasheets/

# write the pair wiring-capacitance tables into doc/layout.rst from the build notes and netlists in $(OUT)
layout-doc:
	$(PYTHON) -m etsdr.layout.pairs --build $(OUT) -o doc/layout.rst

# draw the changed circuits in tests/cases/generator and judge them with drc and lvs; not part of CI
cases:
	$(PYTHON) tests/generator_cases.py -o $(OUT)/cases -j 4 -r doc/generator_cases.rst

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/etsdr.toml

# route the chain block with OpenROAD-flow-scripts in build/block/chain; needs make cells first
block:
	$(PYTHON) -m etsdr block chain

# cut every frame again from its source cell routed whole, route every cell whole, and compare both with
# the committed frame and route records; not part of CI
routes:
	$(PYTHON) -m etsdr frames -j $(JOBS)
	$(PYTHON) -m etsdr routes -j $(JOBS)

# every held node through 500 ns phases at ss, 1.60 V, 125 C; not part of CI
retention:
	$(PYTHON) -m etsdr.bench.retention
