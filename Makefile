# okarange-tia

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac_h ac_l noise_h eye_l prbs_h prbs_l prbs_h_10u offset_h offset_l power_l headroom \
           stab_rgc stab_loop startup rgc range_switch op_point
STIMULI := benches/prbs7_5g.inc benches/prbs7_2g5.inc

# print the results table of a signoff sim log
# signoff shortens long run folder names, so the folder is taken from its last line.
show_table = folder=$$(sed -n 's|.*runs in \(build/signoff/[^ ]*\)$$|\1|p' $(1) | tail -n 1); \
  test -n "$$folder" && test -f "$$folder/table.md" || { echo "no results table in $(1)"; exit 1; }; \
  echo; cat "$$folder/table.md"

.PHONY: all setup stimuli run plots crossings layout layout-picture test pytest signoff clean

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
run: setup stimuli layout
	@mkdir -p build
	@signoff sim signoff/okarange_tia.toml $(BENCHES) --corner tt 2>&1 | tee build/run_tt.log; \
	  status=$${PIPESTATUS[0]}; test $$status -eq 0 || exit $$status; \
	  $(call show_table,build/run_tt.log)

# AC and eye plots of the typical corner for the documents
plots: setup stimuli layout
	signoff sim signoff/okarange_tia.toml ac_h ac_l eye_l --corner tt
	$(PYTHON) -m okarange.plots build/signoff/okarange_tia.sim.ac_h+ac_l+eye_l/spec

# shortest benches at the crossing corners, outside CI, nominal devices
CROSSINGS := ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := ac_h ac_l noise_h offset_h stab_rgc stab_loop headroom startup
crossings: setup stimuli layout
	@mkdir -p build
	@failed=""; for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/okarange_crossings.toml $(CROSSING_BENCHES) \
	    --corner $$corner --samples 0 2>&1 | tee build/crossing.log; \
	  test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$corner"; \
	  $(call show_table,build/crossing.log); \
	done; \
	test -z "$$failed" || { echo "crossings with a missed row or a failed run:$$failed"; exit 1; }

# drawn core: Magic script, then the layers Magic leaves out of the GDS
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/tia_core.tcl > magic.log 2>&1 < /dev/null
	@grep "^tia_core: wrote" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/add_extblock.py build/layout/tia_core.gds

# picture of the drawn core for the documents
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/tia_core.gds doc/tia_core_layout.png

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

test: setup stimuli layout pytest signoff

clean:
	rm -rf build
