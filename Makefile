# ==============================================================================
# Makefile : railclamp netlists, tables, map, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/railclamp.toml
TYPICAL := typ_1p20V_27C
VENV    := build/venv
OUT     ?= .
JOBS    ?= 2
PDK_ROOT ?= /opt/pdk

# The kit's PCells need a Python whose klayout runs them; the layout scripts
# stop with a message naming PYTHON_EXE where it cannot.
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
export PYTHON_EXE

.PHONY: setup netlists tables map ramp-segments layout layout-plot extracted typical test signoff clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# Python packages go into a virtual environment of the project, so the
# machine's own Python and HOME are left alone.

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

# OUT=build/rebuilt writes them beside the committed ones, for the sign-off's
# comparison of committed and rebuilt views.

netlists:
	mkdir -p $(OUT)/cells
	$(PYTHON) scripts/gen_main_array.py --out $(OUT)/cells/main_array.spice
	$(PYTHON) scripts/gen_clamp_core.py --out $(OUT)/cells/clamp_core.spice

# ------------------------------------------------------------------------------
# Device tables and design map
# ------------------------------------------------------------------------------

tables:
	mkdir -p $(OUT)/tables
	$(PYTHON) scripts/tables_npn.py --out-dir $(OUT)/tables
	$(PYTHON) scripts/tables_res.py --out $(OUT)/tables/resistors.csv
	$(PYTHON) scripts/tables_pmos.py --out $(OUT)/tables/pmos_hv.csv
	$(PYTHON) scripts/tables_diodes.py --out $(OUT)/tables/rf_diodes.csv --runs build/tables/rf_diodes

map: setup
	$(VENV)/bin/python scripts/design_map.py --out map/design_map.csv --plot map/design_map.png --work build/map

# String length and RA against the DC trigger and leakage, outside CI.
.PHONY: trigger-map
trigger-map: setup
	$(VENV)/bin/python scripts/trigger_map.py --out map/trigger_map.csv --work build/trigger_map --jobs $(JOBS)

ramp-segments:
	$(PYTHON) scripts/ramp_segments.py --out map/ramp_segments.csv --work build/ramp_segments

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The Nx = 4 unit comes from the kit's PCell through $PYTHON_EXE. The rail and
# well includes of the assembly go to $(OUT)/cells, the GDS always to
# build/layout.

layout: setup
	mkdir -p $(OUT)/cells
	$(VENV)/bin/python scripts/draw_clamp_core.py --out build/layout/clamp_core.gds
	$(VENV)/bin/python scripts/draw_test_path.py --out build/layout/test_path.gds
	$(VENV)/bin/python scripts/draw_rf_diodes.py --out build/layout/rf_diodes.gds
	$(VENV)/bin/python scripts/draw_railclamp.py --blocks build/layout --out build/layout/railclamp.gds --cells $(OUT)/cells

layout-plot: setup
	$(VENV)/bin/python scripts/draw_clamp_core.py --out build/layout/clamp_core.gds --plot doc/clamp_core.png
	$(VENV)/bin/python scripts/draw_test_path.py --out build/layout/test_path.gds --plot doc/test_path.png
	$(VENV)/bin/python scripts/draw_rf_diodes.py --out build/layout/rf_diodes.gds --plot doc/rf_diodes.png
	$(VENV)/bin/python scripts/draw_railclamp.py --blocks build/layout --out build/layout/railclamp.gds --cells cells --plot doc/layout.png

# ------------------------------------------------------------------------------
# Completed extraction
# ------------------------------------------------------------------------------
# Magic extracts no kit ESD cell, so rf_diodes and the assembled macro are
# signed off on Magic's wiring with the cells added back (railclamp.extraction).
# signoff extract refuses a cell that holds ESD devices, so Magic runs here on
# its own, with the kit's magicrc and the settings that signoff uses. Magic
# reads the cell flat (railclamp.magic_input), the npn13G2 emitters are joined
# to their metal and counted, and the macro's n-well junctions are left to
# cells/railclamp_wells.spice, which the benches place beside it.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

extracted: layout
	mkdir -p build/extracted
	for cell in rf_diodes railclamp; do \
		$(VENV)/bin/python -m railclamp.magic_input build/layout/$$cell.gds $$cell \
			build/extracted/$$cell.flat.gds build/extracted/$$cell.windows && \
		(cd build/extracted && GDS=$$cell.flat.gds CELL=$$cell OUT=$$cell.magic.spice \
			WINDOWS=$$cell.windows EMITTERS=$$cell.emitters \
			magic -dnull -noconsole -rcfile $(MAGICRC) ../../scripts/extract_magic.tcl > $$cell.magic.log 2>&1) && \
		grep -q '^SCRIPT FINISHED' build/extracted/$$cell.magic.log && \
		$(VENV)/bin/python -m railclamp.extraction build/layout/$$cell.gds $$cell \
			build/extracted/$$cell.magic.spice build/extracted/$$cell.completed.spice \
			--emitters build/extracted/$$cell.emitters --no-wells || exit 1; \
	done

# ------------------------------------------------------------------------------
# Assembly check
# ------------------------------------------------------------------------------
# A quick look at the assembly's devices and wiring against its schematic,
# without sizes, on the completed extraction that make extracted leaves. It
# is not part of CI, because signoff's lvs and pex of railclamp_layout judge
# the assembly with sizes.

ASSEMBLY_SCHEMATIC := cells/railclamp.spice cells/clamp_core.spice cells/diode_string.spice cells/main_array.spice \
                      cells/test_path.spice cells/rf_diodes.spice

.PHONY: assembly-check
assembly-check: setup
	$(VENV)/bin/python -m railclamp.assembly_check $(ASSEMBLY_SCHEMATIC) --top railclamp \
		--extracted build/extracted/railclamp.completed.spice

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

typical: setup netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) pulse --corner $(TYPICAL)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) leakage --corner $(TYPICAL)

test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup netlists extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# The array units' current share on the extracted core, the 16 mismatch samples
# of its row at the fast corner, alone.
.PHONY: unit-share
unit-share: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) unit_share --corner fast_1p32V_125C -j $(JOBS) --out build/unit_share

# The leakage model against the design map and against temperature, outside CI.
.PHONY: model-curves
model-curves: setup
	$(VENV)/bin/python scripts/model_curves.py --plot doc/model_curves.png --csv doc/model_curves.csv --work build/model_curves

# Run once before the corners are closed, not in CI.
.PHONY: crossings
crossings: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) scripts/crossings.py --out crossings/crossings.csv --work build/crossings

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet sweeps
# ------------------------------------------------------------------------------
# Outside CI, on the extracted core through benches/sweeps.toml. Each writes
# its CSV to sweeps/ and its plot to doc/.

.PHONY: tlp
tlp: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/tlp.py --work build/sweeps/tlp --jobs $(JOBS)

.PHONY: kit-clamp
kit-clamp: setup
	$(VENV)/bin/python scripts/kit_clamp.py --work build/sweeps/kit_clamp

.PHONY: dc-trigger slow-edge ramp-plot unit-heat powered-peak
dc-trigger: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/dc_trigger.py --work build/sweeps/dc_trigger --jobs $(JOBS)

slow-edge: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/slow_edge.py --work build/sweeps/slow_edge --jobs $(JOBS)

ramp-plot: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/ramp_plot.py --work build/sweeps/ramp --jobs $(JOBS)

unit-heat: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/unit_heat.py --work build/sweeps/unit_heat --jobs $(JOBS)

powered-peak: setup netlists layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python scripts/powered_peak.py --work build/sweeps/powered_peak --jobs $(JOBS)
