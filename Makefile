PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

N ?= 4
K ?= -3
THETA ?= 66
F ?= 30e9
Z0 ?= 50
CORNER ?= tt
JOBS ?= 2

.PHONY: all check test signoff hybrid typ trim cputime crossings room lock datasheet clean layout

all: check

# SET-UP
# numpy, pytest and matplotlib come from PyPI; ngspice, signoff, the flow and the PDK are part of the machine.
SETUP := build/setup.stamp

$(SETUP): requirements.txt
	@mkdir -p build
	@for tool in ngspice klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# TESTS AND SIGN-OFF
check: test signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout
	@test -n "$(CONFIGS)" || { echo "no signoff configuration found"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

lock:
	$(SIGNOFF) lock

# DESIGN TOOLS
hybrid: $(SETUP)
	@$(PYTHON) -m nereid.hybrid $(N) $(K) $(THETA) $(F) $(Z0)

typ: $(SETUP) layout
	$(SIGNOFF) sim signoff/nereid.toml channel --corner tt

# The production trim of one process corner. SAMPLES=10 adds the mismatch
# samples, whose rows are printed; only a trim run that chose no code fails.
SAMPLES ?= 0

trim: $(SETUP) layout
	@case "$(CORNER)" in \
	  tt) corner=tt ;; ss) corner=ss_hot ;; ff) corner=ff_cold ;; *) corner=$(CORNER) ;; \
	esac; \
	out=build/trim/$$corner; rm -rf $$out; \
	$(SIGNOFF) sim signoff/nereid.toml trim --corner $$corner --samples $(SAMPLES) -j $(JOBS) --out $$out; \
	rows=$$?; \
	logs=$$(find $$out/spec/trim -name command.log 2>/dev/null | sort); \
	test -n "$$logs" || { echo "trim: no run of the trim bench in $$out"; exit 1; }; \
	for log in $$logs; do \
	  grep -q "^code_a = " $$log && grep -q "^code_b = " $$log || { echo "trim: $$log holds no chosen code"; exit 1; }; \
	  echo "$$log: $$(grep -h "^code_[ab] = " $$log | tr '\n' ' ')"; \
	done; \
	test $$rows -eq 0 || echo "trim: every run chose its code, and a row above was missed"

# CPU time of one channel run and one trim bench on one core, a benchmark and not a test
CPU_CORNERS ?= tt ss_hot ff_cold

cputime: $(SETUP) layout
	@mkdir -p build/cputime
	@for corner in $(CPU_CORNERS); do for bench in channel trim; do \
	  /usr/bin/time -f "$$bench $$corner %U s user %S s system %e s wall" -a -o build/cputime/times.txt \
	    $(SIGNOFF) sim signoff/nereid.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/cputime/$$bench.$$corner > build/cputime/$$bench.$$corner.log 2>&1 & \
	done; done; wait; cat build/cputime/times.txt

# LAYOUT
# The GDS is a build output; the picture in doc/ is committed.
KLAYOUT ?= klayout

layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	  -rd output=build/gds/iq_mixer_core.gds -rd png=doc/iq_mixer_core.png -r layout/iq_mixer_core.py

# Crossings of the specification's ranges, outside CI; logs in build/crossings
crossings: $(SETUP) layout
	crossings/run.sh $(JOBS)

# Room for a calibration: codes (0, 0) and (7, 7) at every corner's and
# crossing's own supply and temperature, outside CI; logs in build/crossings
ROOM_CASES ?= tt ss_hot ss_cold ff_cold ss_cold_high ff_hot_low hbt_wcs_passive_bcs hbt_bcs_passive_wcs 9:ss_hot 17:ff_cold

room: $(SETUP) layout
	BENCHES=calibration_room CASES="$(ROOM_CASES)" crossings/run.sh $(JOBS)

# SIGNOFF_DIR names another sign-off folder, build/signoff by default
datasheet: $(SETUP)
	$(PYTHON) -m nereid.datasheet $(SIGNOFF_DIR)

clean:
	rm -rf build/signoff
