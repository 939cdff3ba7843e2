# okarange-tia

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac_h ac_l noise_h eye_l prbs_h prbs_h_10u offset_h offset_l power_l headroom \
           stab_rgc stab_loop startup rgc range_switch op_point
STIMULI := benches/prbs7_5g.inc benches/prbs7_2g5.inc
empty :=
space := $(empty) $(empty)
RUN_TT := build/signoff/okarange_tia.sim.$(subst $(space),+,$(BENCHES))

.PHONY: all setup stimuli run plots crossings test pytest signoff clean

all: stimuli

# install the Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# regenerate the PRBS7 sources and check them against the committed copies
stimuli:
	$(PYTHON) -m okarange.prbs benches/prbs7_5g.inc --rate 5e9 --periods 2
	$(PYTHON) -m okarange.prbs benches/prbs7_2g5.inc --rate 2.5e9 --periods 2
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
	  git diff --exit-code --stat -- $(STIMULI) || \
	  { echo "generated stimuli differ from the committed ones"; exit 1; }; fi

# every bench at the typical corner, then the results table
run: setup stimuli
	signoff sim signoff/okarange_tia.toml $(BENCHES) --corner tt
	@echo
	@cat $(RUN_TT)/spec/table.md

# AC and eye plots of the typical corner for the documents
plots: setup stimuli
	signoff sim signoff/okarange_tia.toml ac_h ac_l eye_l --corner tt
	$(PYTHON) -m okarange.plots build/signoff/okarange_tia.sim.ac_h+ac_l+eye_l/spec

# shortest benches at the crossing corners, outside CI, nominal devices
CROSSINGS := ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := ac_h ac_l noise_h offset_h stab_rgc stab_loop headroom startup
crossings: setup stimuli
	@for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/okarange_crossings.toml $(CROSSING_BENCHES) \
	    --corner $$corner --samples 0 || exit 1; \
	  cat build/signoff/okarange_tia.sim.$(subst $(space),+,$(CROSSING_BENCHES))/spec/table.md; \
	done

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the whole sign-off run on every configuration, then the open items
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: setup stimuli pytest signoff

clean:
	rm -rf build
