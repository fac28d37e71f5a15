PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/girb.toml
PATTERN ?= checker
JOBS ?= 5
CORNERS := tt ss_cold ff_hot sf_hot fs_hot

.PHONY: all netlists sizing macro test check signoff clean

all: netlists

# regular levels and the generated benches
netlists:
	$(PYTHON) -m girb.netlist
	$(PYTHON) -m girb.stimulus

sizing:
	$(PYTHON) -m girb.sizing

# the checkerboard run at every corner, recorded under runs/
macro: netlists
	@test "$(PATTERN)" = checker || { echo "unknown PATTERN $(PATTERN): only checker is built"; exit 2; }
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) macro -j $(JOBS) --out build/macro > runs/macro.log 2>&1; status=$$?; \
	cp build/macro/spec/table.md runs/macro_table.md 2>/dev/null; cat runs/macro.log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
