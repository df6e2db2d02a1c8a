# amiplan

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ALARM := build/alarm
CONFIG := signoff/amiplan.toml
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
QUICK := vectors timing startup
SWEEPS := build/sweeps

.PHONY: all build layout alarm probe stimulus typical $(CORNERS) crossings mismatch checker logic flow test check clean

all: build

build: layout alarm probe

layout:
	$(PYTHON_EXE) layout/and_plane.py build/gds/amiplan_and_plane.gds

# write the charge bench's copy of the array top, the checker's vdd on a port of its own
probe:
	$(PYTHON) scripts/charge_probe.py cells/amiplan.spice --out build/charge/amiplan_probe.spice

# synthesise the alarm block and write it as kit cells
alarm:
	mkdir -p $(ALARM)
	TMPDIR=/tmp LIBERTY=$(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib OUT=$(ALARM) \
		yosys -q -l $(ALARM)/synth.log -c rtl/synth.tcl > /dev/null
	$(PYTHON) scripts/alarm_spice.py $(ALARM)/amiplan_alarm.json $(CELLS)/spice/sky130_fd_sc_hd.spice \
		--out $(ALARM)/amiplan_alarm.spice

stimulus:
	$(PYTHON) scripts/stimulus.py --out benches/stim/timing.state
	$(PYTHON) scripts/stimulus.py --out benches/stim/vectors.state
	$(PYTHON) scripts/stimulus.py --pairs --out benches/stim/charge.state
	$(PYTHON) scripts/stimulus.py --plane --out benches/stim/plane.source
	$(PYTHON) scripts/measure_checker.py --write-stimulus

typical: build
	signoff sim $(CONFIG) vectors timing --corner tt --samples 0

# run the quick benches at one corner
$(CORNERS): build
	signoff sim $(CONFIG) $(QUICK) --corner $@ --samples 0 --out $(SWEEPS)/$@

# run vectors, charge and upsets at the five crossings, startup at the two it missed
crossings: build
	signoff sim $(CONFIG) upsets vectors charge startup --corner ff_hot --at vdd=1.62 --at vlogic=1.62 --samples 0 --out $(SWEEPS)/ff_1v62_125c
	signoff sim $(CONFIG) upsets vectors charge --corner ff_hot --at temp=-40 --samples 0 --out $(SWEEPS)/ff_1v98_m40c
	signoff sim $(CONFIG) upsets vectors charge startup --corner ss_cold --at temp=125 --samples 0 --out $(SWEEPS)/ss_1v62_125c
	signoff sim $(CONFIG) upsets vectors charge --corner ss_cold --at vdd=1.98 --samples 0 --out $(SWEEPS)/vlogic_1v62_vdd_1v98
	signoff sim $(CONFIG) upsets vectors charge --corner ss_cold --at vlogic=1.98 --samples 0 --out $(SWEEPS)/vlogic_1v98_vdd_1v62
	$(PYTHON) scripts/record_sweeps.py crossings $(SWEEPS)

# run the whole charge deck over 30 fixed seeds at tt
mismatch: build
	signoff sim $(CONFIG) charge --corner tt --samples 30 --out $(SWEEPS)/mismatch
	$(PYTHON) scripts/record_sweeps.py mismatch $(SWEEPS)

# run the checker's whole glitch table at every corner and both supply crossings
checker: build
	for corner in $(CORNERS); do \
		signoff sim signoff/checker.toml checker_sweep --corner $$corner --samples 0 -j 1 \
			--out $(SWEEPS)/checker_$$corner || exit 1; \
	done
	signoff sim signoff/checker.toml checker_sweep --corner ss_cold --at vlogic=1.98 --samples 0 -j 1 \
		--out $(SWEEPS)/checker_vdd_1v62_vlogic_1v98
	signoff sim signoff/checker.toml checker_sweep --corner ss_cold --at vdd=1.98 --samples 0 -j 1 \
		--out $(SWEEPS)/checker_vdd_1v98_vlogic_1v62
	$(PYTHON) scripts/record_sweeps.py checker $(SWEEPS) --out doc/checker_sweep.rst

# run the alarm's logic bench and its placed and routed timing
logic: alarm
	signoff sim $(CONFIG) logic --corner tt --samples 0 --out $(SWEEPS)/logic

flow: alarm
	signoff sim $(CONFIG) flow --corner tt --samples 0 --out $(SWEEPS)/flow

test:
	$(PYTHON) -m pytest tests -q

check: build test
	signoff run signoff/and_plane.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
