# Etsdr build targets
PYTHON ?= python3
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

drive_of = $(lastword $(subst _, ,$(1)))
base_of = $(patsubst %_$(call drive_of,$(1)),%,$(1))

.PHONY: cells views lib test signoff char block retention

# draw every drawn cell into build/, one job per cell
cells:
	@cells="$$($(PYTHON) -m etsdr list --drawn)" || exit 1; \
	test -n "$$cells" || { echo "make cells: etsdr list --drawn printed no cell" >&2; exit 1; }; \
	echo "make cells: building" $$cells "with $(JOBS) jobs"; \
	$(MAKE) --no-print-directory --keep-going -j$(JOBS) $$(printf 'cell-%s ' $$cells)

cell-%:
	@$(PYTHON) -m etsdr build $(call base_of,$*) --drive $(call drive_of,$*) -o build

views: cells

# copy the built CDL and LEF over the committed ones; sign-off compares the two in CI
lib: cells
	@mkdir -p lib/cdl lib/lef
	@for cell in $$($(PYTHON) -m etsdr list --drawn); do \
	  cp build/cdl/$$cell.cdl lib/cdl/ && cp build/lef/$$cell.lef lib/lef/ || exit 1; \
	  echo "make lib: copied $$cell.cdl and $$cell.lef into lib"; \
	done

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/etsdr.toml

char:
	@echo "make char: not built yet, characterisation comes in a later release" >&2; exit 1

block:
	@echo "make block: not built yet, the mult4 flow comes in a later release" >&2; exit 1

retention:
	@echo "make retention: not built yet, the retention bench comes with characterisation" >&2; exit 1
