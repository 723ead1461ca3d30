PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

N ?= 4
K ?= -3
THETA ?= 66
F ?= 30e9
Z0 ?= 50
CORNER ?= tt

.PHONY: all check test signoff hybrid typ trim crossings cputime lock datasheet clean

all: check

# TESTS AND SIGN-OFF
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no signoff configuration found"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

lock:
	$(SIGNOFF) lock

# DESIGN TOOLS
hybrid:
	@$(PYTHON) -m nereid.hybrid $(N) $(K) $(THETA) $(F) $(Z0)

typ:
	$(SIGNOFF) sim signoff/nereid.toml channel --corner tt

trim:
	@case "$(CORNER)" in \
	  tt) corner=tt ;; ss) corner=ss_hot ;; ff) corner=ff_cold ;; *) corner=$(CORNER) ;; \
	esac; \
	$(SIGNOFF) sim signoff/nereid.toml trim --corner $$corner

datasheet:
	@echo "make datasheet: the datasheet is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build/signoff
