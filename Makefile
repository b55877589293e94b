COSIM_DIR := build/cosim
COSIM_TOP := goose_encoder_cosim
COSIM_SOURCES := tb/goose_encoder_cosim.sv rtl/goose_ppm_encoder.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all cosim layout layout-plot test pytest signoff prbs-plot emitter-iv crossed-corners clean

all: cosim layout

cosim: $(COSIM_DIR)/$(COSIM_TOP).so

# vlnggen names its library after the first argument ending in .v and finds
# none among .sv sources, so it writes ".so" and "_obj_dir" in the working
# directory. It also exits 0 on a failed build, so the mv is the check.
$(COSIM_DIR)/$(COSIM_TOP).so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module $(COSIM_TOP) $(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@

# the driver core, drawn by a klayout.db script in about a second, so it is always redrawn
layout:
	klayout -zz -r layout/goose_driver.py

layout-plot: layout
	klayout -zz -r layout/plot.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, then the open items; a FAIL or ERROR verdict stops make
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# typical-corner PRBS through the whole macro, and a plot of its packets
prbs-plot: all
	signoff sim signoff/goose.toml prbs --corner tt --out build/prbs_tt
	$(PYTHON) measure/plot_prbs.py build/prbs_tt/spec/prbs/tt/prbs.dat doc/prbs_tt.png

# crossed corners, outside CI: about 45 minutes on two cores
crossed-corners: all
	signoff run corners/crossed.toml -j 2 --out build/crossed

emitter-iv:
	cd bench && ngspice -b amled_iv.spice | grep -E '^i'

clean:
	rm -rf build
