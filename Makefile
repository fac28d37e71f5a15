PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/girb.toml
PATTERN ?= checker
JOBS ?= 5
CORNERS := tt ss_cold ff_hot sf_hot fs_hot

.PHONY: all netlists gds layout sizing macro model bist flow datasheet butterfly test check signoff clean

all: netlists gds

# regular levels and the generated benches
netlists:
	$(PYTHON) -m girb.netlist
	$(PYTHON) -m girb.stimulus

# draws only, so that a planted layout fault can rebuild the GDS without running signoff
gds:
	$(PYTHON) -m girb.layout --out build/gds

layout: gds
	$(SIGNOFF) run signoff/slice.toml

sizing:
	$(PYTHON) -m girb.sizing

# the checkerboard run at every corner, recorded under runs/
macro: netlists
	@test "$(PATTERN)" = checker || { echo "unknown PATTERN $(PATTERN): only checker is built"; exit 2; }
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) macro -j $(JOBS) --out build/macro > runs/macro.log 2>&1; status=$$?; \
	cp build/macro/spec/table.md runs/macro_table.md 2>/dev/null; cat runs/macro.log; exit $$status

# the read-error model at every corner, recorded under runs/ and plotted into doc/plots
model: netlists
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) model --corner $$(echo $(CORNERS) | tr ' ' ,) -j $(JOBS) --out build/model > runs/model.log 2>&1; status=$$?; \
	$(PYTHON) -m girb.model --plot build/model || status=1; cat runs/model.log; exit $$status

bist:
	$(PYTHON) -m girb.bist sim --out build/bist

# the stock OpenROAD flow on the engine alone, and the picture of its routed layout
flow:
	$(PYTHON) -m girb.bist flow --out build/flow --plot doc/plots/bist_layout.png

# reads the last signoff run of every configuration, runs/model.md, runs/sizing.csv and build/gds
datasheet:
	$(PYTHON) -m girb.datasheet

# butterfly curves at the worst corners of the read margin (sf_hot) and of the write margin (fs_hot)
butterfly:
	$(SIGNOFF) sim $(CONFIG) snm --corner sf_hot --samples 0 -j 1 --out build/butterfly/sf_hot
	$(SIGNOFF) sim $(CONFIG) snm --corner fs_hot --samples 0 -j 1 --out build/butterfly/fs_hot
	$(PYTHON) -m girb.plots --read build/butterfly/sf_hot/spec/snm/sf_hot --write build/butterfly/fs_hot/spec/snm/fs_hot

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed in turn once all have ended; a macro
# bench run holds about 2 GB, so girb gets GIRB_JOBS cores and each drawn configuration one, which keeps
# every run of the three together under 24 GB; the drawn ones end within 8 minutes, so girb takes all 8
GIRB_JOBS ?= 8
signoff: netlists gds
	mkdir -p build/logs
	status=0; runs=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in girb) jobs=$(GIRB_JOBS);; *) jobs=1;; esac; \
	  $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  cat build/logs/$${run#*:}.log; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
