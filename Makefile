# Hunter-Quad: simulation and sign-off entry points

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim check venv test layout licon15 extracted signoff table crossings mismatch rc rc-split plots clean

# both ranges side by side, each in its own folder
sim: venv extracted
	signoff sim signoff/hunter_quad.toml top --corner tt --at range=0 --out build/sim/range0 > build/sim_range0.log 2>&1 & \
	signoff sim signoff/hunter_quad.toml top --corner tt --at range=1 --out build/sim/range1 > build/sim_range1.log 2>&1; \
	second=$$?; wait $$!; first=$$?; cat build/sim_range0.log build/sim_range1.log; test $$first -eq 0 -a $$second -eq 0

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# every drawn cell into build/layout, one script a cell; klayout.db is in PYTHON_EXE, not in the venv
DRAWN := $(basename $(notdir $(filter-out layout/primitives.py,$(wildcard layout/*.py))))

layout:
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py build/layout || exit 1; done

# licon.15 (npc 0.1 um around each poly licon) on every drawn cell, which signoff's deck does not hold
licon15: venv layout
	$(VENV)/bin/python -m hunter_quad.licon15 $(foreach cell,$(DRAWN),build/layout/$(cell).gds) --out build/licon15

# The tank cells' capacitance-only extractions with each set of identical parallel fingers as one
# device of m fingers, which simulates exactly as Magic's netlist and about five times as fast.
# signoff/hunter_quad.toml signs off on these; each leaf's own configuration keeps Magic's netlist.
# No bench that holds these cells runs mismatch, where m copies would share one draw.
MERGED := hq_vco_core hq_varactor hq_capbank hq_rangebank

extracted: layout
	@mkdir -p build/merged; for cell in $(MERGED); do \
	  signoff extract signoff/$$cell.toml $$cell > /dev/null && \
	  $(PYTHON) -m hunter_quad.merge build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# every configuration, whole; the last line of each run is its verdict
signoff: venv extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test licon15 signoff

# the band-select testbench's VCO tables, from the model bench at the sign-off corners; the
# sim's verdict is left aside, because table_stale fails whenever the tables are due
table: venv extracted
	rm -rf build/table
	-signoff sim signoff/hunter_quad.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/table
	$(VENV)/bin/python -m hunter_quad.table build/table

# OUTSIDE CI
# every configuration's benches at the crossings of signoff/crossings/corners.toml, misses recorded
# in build/crossings/NAME/spec/values.csv; mismatch rows are left to make mismatch, and the logic's
# benches, which no analog corner bears on, are left out. The model bench has no committed table
# at a crossing, so its table_stale row reads unmeasured there.
CROSSINGS := ss_cold_passives_low,ff_hot_low_supply,tt_passives_high,tt_passives_low,ff_hot_passives_high

crossings: venv extracted
	@mkdir -p build/crossings; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  printf 'include = ["%s", "signoff/crossings/corners.toml"]\nname = "%s_crossings"\n' $$config $$name > build/crossings/$$name.toml; \
	  benches=$$($(PYTHON) -c "import tomllib, sys; print(' '.join(b['name'] for b in tomllib.load(open(sys.argv[1], 'rb'))['bench'] if 'no_corners' not in b))" $$config); \
	  signoff sim build/crossings/$$name.toml $$benches --corner $(CROSSINGS) --samples 0 --out build/crossings/$$name || status=1; \
	done; exit $$status

# 200 mismatch samples of the iq bench at both input frequencies
mismatch: venv extracted
	signoff sim signoff/hunter_quad.toml iq --corner tt --samples 200 --out build/mismatch

# the tank and clock cells with Magic's resistance extraction beside capacitance only, each case
# of hunter_quad/rc.py with a time bound; fails on a missed row or an amplitude more than 10% down
RC_JOBS ?= 4

rc: venv extracted
	$(VENV)/bin/python -m hunter_quad.rc --out build/rc --jobs $(RC_JOBS) $(RC_CASES)

# the stress case at ss_cold, range 0, code 14, vctrl 0.3 V with resistance on one cell at a time
RC_SPLIT := hq_vco_core hq_varactor hq_capbank hq_rangebank hq_coupler hq_latch hq_buffer

rc-split: venv extracted
	@status=0; for cell in $(RC_SPLIT); do \
	  $(VENV)/bin/python -m hunter_quad.rc --out build/rc --jobs 1 --alone $$cell stress_split || status=1; \
	done; exit $$status

# the datasheet's plots into doc/plots; name each run, for example
# make plots TOP_RUN="CI run R4, commit abc1234" MODEL_RUN=... MISMATCH_RUN=... LAYOUT_RUN=...
TOP_FOLDER ?= build/signoff/hunter_quad/spec/top/tt_range_1
MODEL_FOLDER ?= build/table/spec/model
MISMATCH_FOLDER ?= build/mismatch/spec/iq

plots: layout
	@test -n "$(TOP_RUN)" -a -n "$(MODEL_RUN)" -a -n "$(MISMATCH_RUN)" -a -n "$(LAYOUT_RUN)" || { echo "name every run: TOP_RUN, MODEL_RUN, MISMATCH_RUN, LAYOUT_RUN" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages build/venv-plots
	build/venv-plots/bin/pip install --quiet --disable-pip-version-check -r doc/plots/requirements.txt
	build/venv-plots/bin/python doc/plots/make_plots.py --model $(MODEL_FOLDER) --model-run "$(MODEL_RUN)" \
	  --top $(TOP_FOLDER) --top-run "$(TOP_RUN)" --mismatch $(MISMATCH_FOLDER) --mismatch-run "$(MISMATCH_RUN)" \
	  --layout build/layout --layout-run "$(LAYOUT_RUN)"

clean:
	rm -rf build
