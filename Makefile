# horiref: benches, sign-off and tests. `make test` is the README's test command (CI runs it).
CONFIG  ?= signoff/horiref.toml
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= 4
BENCHES := whole idd rout linereg startup startup_static emi trim_mc total trimdac stab_bg stab_vi

.PHONY: all test pytest signoff pending run $(BENCHES) emi-sweep mc300 startup-slow clean

all: test

# The main job on the embedded default: the whole circuit at tt, trimmed by the production procedure.
run:
	signoff sim $(CONFIG) trim_mc --corner tt --samples 0

# The README's test command: product-code tests, every configuration's sign-off, the pending list.
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending

# One bench at one corner while designing: make whole CORNER=slow
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Longer sweeps, outside CI; each records its result in doc/records/, failures too.
# Each record starts with a line that names the run, its date and the commit of its tree.
STAMP = echo "\# Record of \`make $@\`, run $$(date -u +%F\ %H:%M) UTC on the tree of commit $$(git rev-parse --short HEAD) (schematic). Its output as printed:"

emi-sweep:
	{ $(STAMP); signoff sim sweeps/long.toml emi --corner $(CORNER) -j $(JOBS) --out build/emi-sweep \
	  --at f_emi=1.5e5,3e5,1e6,3e6,1e7,3e7,1e8,3e8,1e9; } 2>&1 | tee doc/records/emi-sweep-$(CORNER).txt

mc300:
	{ $(STAMP); signoff sim sweeps/long.toml trim_mc --corner tt --samples 300 -j $(JOBS) --out build/mc300; } \
	  2>&1 | tee doc/records/mc300.txt

startup-slow:
	{ $(STAMP); for c in tt slow fast; do signoff sim sweeps/long.toml startup_slow --corner $$c --out build/startup-slow-$$c; done; } \
	  2>&1 | tee doc/records/startup-slow.txt

clean:
	rm -rf build
