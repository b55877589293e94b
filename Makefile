COSIM_DIR := build/cosim
COSIM_TOP := goose_encoder_cosim
COSIM_SOURCES := tb/goose_encoder_cosim.sv tb/goose_prbs_source.sv rtl/goose_ppm_encoder.sv
LOGIC_COSIM_DIR := build/logic_cosim
LOGIC_COSIM_TOP := goose_logic_cosim
LOGIC_COSIM_SOURCES := tb/goose_logic_cosim.sv tb/goose_prbs_source.sv rtl/goose_tx_logic.sv rtl/goose_sleep_controller.sv rtl/goose_ppm_encoder.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python3

.PHONY: all cosim logic-cosim flow layout layout-plot venv test pytest signoff prbs-plot emitter-iv crossed-corners ramp-1ms ripple-record plots clean

all: cosim logic-cosim layout

cosim: $(COSIM_DIR)/$(COSIM_TOP).so

# vlnggen names its library after the first argument ending in .v and finds
# none among .sv sources, so it writes ".so" and "_obj_dir" in the working
# directory. It also exits 0 on a failed build, so the mv is the check.
$(COSIM_DIR)/$(COSIM_TOP).so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module $(COSIM_TOP) $(addprefix $(CURDIR)/,$(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@

logic-cosim: $(LOGIC_COSIM_DIR)/$(LOGIC_COSIM_TOP).so

$(LOGIC_COSIM_DIR)/$(LOGIC_COSIM_TOP).so: $(LOGIC_COSIM_SOURCES)
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- --top-module $(LOGIC_COSIM_TOP) $(addprefix $(CURDIR)/,$(LOGIC_COSIM_SOURCES))
	mv $(LOGIC_COSIM_DIR)/.so $@

# goose_tx_logic through the stock OpenROAD flow, in build/flow
flow:
	TMPDIR=/tmp python3 flow/run.py

# every drawn block, each by its own klayout.db script in a second or two, so they are always redrawn
LAYOUT_SCRIPTS := $(wildcard layout/goose_*.py)

layout:
	@for script in $(LAYOUT_SCRIPTS); do echo "klayout -zz -r $$script"; klayout -zz -r $$script || exit 1; done

layout-plot: layout
	klayout -zz -r layout/plot.py

venv: $(VENV)/stamp

# a Debian python3 refuses a system-wide pip install, so the packages go into a venv of their own
$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the benches' post scripts call python3, which must be the venv's
signoff prbs-plot crossed-corners ramp-1ms plots: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, then the open items; a FAIL or ERROR verdict stops make
signoff: all venv
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# typical-corner PRBS through the whole macro, and a plot of its packets
prbs-plot: all venv
	signoff sim signoff/goose.toml prbs --corner tt --out build/prbs_tt
	$(PYTHON) measure/plot_prbs.py build/prbs_tt/spec/prbs/tt/prbs.dat doc/prbs_tt.png

# crossed corners, outside CI: about 25 minutes on two cores
crossed-corners: all venv
	signoff run corners/crossed.toml -j 2 --out build/crossed

# 1 ms vdd ramp through the whole macro, outside CI and never beside it, on three cores. A failed row
# still gets its record written, and the record script then exits non-zero.
RAMP_RUN := signoff run corners/records.toml -j 3 --out build/records/ramp_1ms
ramp-1ms: all venv
	-nice $(RAMP_RUN)
	$(PYTHON) measure/ramp_record.py build/records/ramp_1ms doc/ramp_1ms.rst "$(RAMP_RUN)"

# the datasheet's plots, from runs of the CI benches: about 30 minutes on two cores
plots: all venv
	signoff sim signoff/goose.toml vdd_sweep -j 2 --out build/records/vdd_sweep
	signoff sim signoff/goose.toml pulse --corner tt --samples 0 -j 2 --out build/records/pulse_tt
	signoff sim signoff/goose.toml bod --samples 30 -j 2 --out build/records/bod
	signoff sim signoff/goose.toml wake --corner tt -j 2 --out build/records/wake_tt
	$(PYTHON) measure/plot_charge_vdd.py doc/charge_vdd.png $(addprefix build/records/vdd_sweep/spec/vdd_sweep/,tt ss_cold ff_hot)
	$(PYTHON) measure/plot_pulse.py build/records/pulse_tt/spec/pulse/tt/pulse_anode.dat doc/pulse_tt.png
	$(PYTHON) measure/plot_bod.py doc/bod_trips.png build/records/bod/spec/bod tt ss_cold ff_hot
	$(PYTHON) measure/plot_wake.py build/records/wake_tt/spec/wake/tt/wake.dat doc/wake_tt.png

# brown-out decisions with ripple over the hysteresis, outside CI: 80 mV peak to peak at 1 MHz, and
# at 20 MHz on sweeps of 1 and 4 mV/us, each at the three corners; about 25 minutes on three cores
RIPPLE_SIM := signoff sim signoff/goose.toml bod_ripple -j 3 --at ripple=80m
ripple-record: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
ripple-record: all venv
	$(RIPPLE_SIM) --at frequency=1meg --out build/records/ripple_1mhz
	$(RIPPLE_SIM) --at frequency=20meg --out build/records/ripple_20mhz
	$(RIPPLE_SIM) --at frequency=20meg --at slope=4 --out build/records/ripple_20mhz_fast

# a whole PRBS7 period on the real-number model at each corner, outside CI: about two minutes
# on two cores. A failed row still gets its record written, and the record script then exits non-zero.
.PHONY: model-prbs127
MODEL_PRBS_RUN := signoff sim corners/model_records.toml model_prbs127 -j 2 --out build/records/model_prbs127
model-prbs127: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
model-prbs127: all venv
	-$(MODEL_PRBS_RUN)
	$(PYTHON) measure/model_record.py build/records/model_prbs127/spec/model_prbs127 doc/model_prbs127.txt

emitter-iv:
	cd bench && ngspice -b amled_iv.spice | grep -E '^i'

clean:
	rm -rf build
