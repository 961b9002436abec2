PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables layout extracted rules signoff test clean nodeset paces plots powerup step beats mains model-records datasheet characterise

all: deps tables signoff

# Python packages that the scripts and tests import; the layout script runs in KLayout's Python
deps:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(LAYOUT_PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check gdstk

tables: build/gmid/lv_pmos_tt.csv

build/gmid/lv_pmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py sweep

# the drawn Gm1 core; KLayout's Python places the kit PCells
layout: build/gm1/gm1.gds

build/gm1/gm1.gds: layout/gm1.py
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/gm1.py $@

# the extracted core with its parallel fingers merged, which every preamplifier bench simulates
extracted: build/gm1/gm1_merged.spice

build/gm1/gm1_merged.spice: build/gm1/gm1.gds design/gm1.spice tools/merge_fingers.py
	signoff extract signoff/gm1.toml gm1
	$(PYTHON) tools/merge_fingers.py build/extracted/gm1.spice $@

# latch-up tie distance and wide-metal spacing, measured by our own script
rules: build/gm1/gm1.gds
	$(PYTHON) tools/rules.py build/gm1/gm1.gds

signoff: tables layout extracted rules
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# nodesets that guide the cold operating point; rerun after a change that moves it
nodeset: extracted
	signoff sim signoff/preamp.toml ac --corner tt
	{ echo "* Typed out by make nodeset from the tt operating point at zero offset"; \
	  cat build/signoff/preamp.sim.ac/spec/ac/tt/nodeset_zero.inc; } > benches/preamp_start.inc.new
	mv benches/preamp_start.inc.new benches/preamp_start.inc

# breakpoint sources that hold the time step short where a deck needs it
BOOST_RAMPS = 1e-3 81.5e-3 100e-3 401e-3 420e-3 500.5e-3 520e-3 821e-3
paces:
	$(PYTHON) benches/pace.py benches/pace.inc
	$(PYTHON) benches/pace.py benches/boost_pace.inc --step 2e-6 --name vboost_pace \
	  $(foreach start,$(BOOST_RAMPS),--window $(start):$(shell python3 -c "print($(start) + 3e-3)")) \
	  --why "A 1 us step of out slammed Gmf's femtoampere division at ff_hot and stopped ngspice, so out ramps in 1 ms and the ramps are paced."

# power-up, step recovery and the baseline shift after beats of the whole preamplifier at every
# corner, records too long for CI; each writes doc/recovery/BENCH.md, misses and failed runs too
powerup step beats: tables extracted
	$(PYTHON) tools/recovery.py $@

# the mains test in transient at one corner (ss_cold unless CORNER is given); writes doc/mains.md
mains: tables extracted
	$(PYTHON) tools/mains_record.py --corner $(or $(CORNER),ss_cold)

# datasheet figures that the specification does not name, at every corner; writes
# doc/characterisation.csv, runs that gave no figure too
characterise: tables extracted
	$(PYTHON) tools/characterise.py

# the model's THD, gain over offset, noise density and settling at every corner, with the
# transistor THD at 2 mVpp beside it; writes doc/model/
model-records: tables extracted
	$(PYTHON) tools/model_records.py

# curves of the last signoff run for the README
plots:
	$(PYTHON) tools/plot_curves.py build/signoff/preamp/spec

doc/gm1_layout.png: build/gm1/gm1.gds tools/layout_png.py
	$(LAYOUT_PYTHON) tools/layout_png.py $< $@

# doc/datasheet.md and its curves from the last signoff run, the characterisation and the model records;
# RUN names that run, for example make datasheet RUN="CI run of commit abc1234 on a clean clone"
datasheet:
	@test -n "$(RUN)" || { echo 'name the signoff run: make datasheet RUN="CI run of commit abc1234 on a clean clone"'; exit 1; }
	$(PYTHON) tools/datasheet.py build/signoff "$(RUN)"
