# horiref: benches, sign-off and tests. `make test` is the README's test command (CI runs it).
CONFIG  ?= signoff/horiref.toml
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= 4
BENCHES := whole idd rout linereg startup startup_static emi trim_mc total trimdac stab_bg stab_vi

.PHONY: all test pytest clean-tree signoff pending run layout views plots $(BENCHES) emi-sweep emi-sweep-collect emi-model model-fault mc300 startup-slow headroom crossings crossings-emi crossings-stab-bg blocks clean

all: test

# The drawn reference core: one GDS per drawn leaf under build/layout/ (layout/core.py).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/core.py

# Small PNG views of the drawn leaves in doc/ (generated; committed with this generator).
views: layout
	klayout -zz -r layout/views.py

# The datasheet's curves (doc/plot_*.png; generated, committed with their generator doc/plots.py),
# from the run folder of `make signoff` (or RUN=/path/to/a/CI/clone/build/signoff/horiref), the
# start-up waveform run and the ptat bench's run here (IPTAT(T), drawn leaves extracted as
# sweeps/crossings.toml has them) and the emi-sweep record. matplotlib: requirements-doc.txt.
RUN ?= build/signoff/horiref
plots: layout
	signoff sim sweeps/long.toml startup_wave --corner tt,slow,fast -j 3 --out build/plots-startup
	signoff sim sweeps/crossings.toml ptat --corner tt,slow,fast -j 3 --out build/plots-ptat
	$(PYTHON) doc/plots.py $(RUN) build/plots-startup build/plots-ptat

# The main job on the embedded default: the whole circuit at tt, trimmed by the production procedure
# (on the drawn leaves extracted, so the layout comes first).
run: layout
	signoff sim $(CONFIG) trim_mc --corner tt --samples 0

# The README's test command: product-code tests, `make run` on a fresh clone, every configuration's
# sign-off, the pending list.
test: pytest clean-tree signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# `make run` on a fresh clone of the committed tree with an empty HOME (tests/test_clean_tree.py).
clean-tree:
	$(PYTHON) -m pytest -q -m clean_tree tests/test_clean_tree.py

signoff: layout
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
XSTAMP = echo "\# Record of \`make $@\`, run $$(date -u +%F\ %H:%M) UTC on the tree of commit $$(git rev-parse --short HEAD) (drawn leaves extracted, the rest schematic). Its output as printed:"

emi-sweep: layout
	{ $(XSTAMP); signoff sim sweeps/long.toml emi --corner $(CORNER) -j $(JOBS) --out build/emi-sweep \
	  --at f_emi=1e9,3e8,1e8,3e7,1e7,3e6,1e6,3e5,1.5e5; } 2>&1 | tee doc/records/emi-sweep-$(CORNER).txt

# A sweep stopped before its end prints nothing: this keeps its record's first line (the run's
# stamp) and adds the finished runs' figures from build/emi-sweep (tools/emi_sweep_collect.py).
emi-sweep-collect:
	{ head -1 doc/records/emi-sweep-$(CORNER).txt; \
	  echo "# Stopped before its end; collected $$(date -u +%F\ %H:%M) UTC from build/emi-sweep by \`make emi-sweep-collect\` (tools/emi_sweep_collect.py):"; \
	  $(PYTHON) tools/emi_sweep_collect.py build/emi-sweep $(CORNER); } > build/emi-sweep-record.txt
	mv build/emi-sweep-record.txt doc/records/emi-sweep-$(CORNER).txt

# F1: the EA pair's rectified offset, the transient against horiref/emi.py's signed model (tail gate
# included), at 1, 3 and 10 MHz at the three corners, drawn leaves extracted; the table and each
# point's band by tools/emi_model_table.py (a point outside the band is printed and recorded).
emi-model: layout
	{ $(XSTAMP); signoff sim sweeps/long.toml emi --corner tt,slow,fast -j $(JOBS) --out build/emi-model \
	  --at vdd=3.3 --at f_emi=1e6,3e6,1e7; \
	  echo "== tools/emi_model_table.py build/emi-model"; $(PYTHON) tools/emi_model_table.py build/emi-model; } \
	  2>&1 | tee doc/records/emi-model.txt

# The model's figures at tt without and with the planted circuit fault dist_mirror_width (the
# patch applied to a copy of the project under build/model-fault/proj). The copy has the record
# of make mc300, which names the unpatched circuit: with the fault the spread comparison gives no
# figure (its record is not the patched circuit's), and the model's other figures move.
model-fault: layout
	{ $(XSTAMP); set -e; rm -rf build/model-fault; mkdir -p build/model-fault/proj/build build/model-fault/proj/doc; \
	  cp -r cells benches horiref rtl signoff tests build/model-fault/proj/; cp -r build/layout build/model-fault/proj/build/; \
	  cp -r doc/records build/model-fault/proj/doc/; \
	  echo "== clean"; signoff sim signoff/horiref.toml model --corner tt -j 1 --out build/model-fault/clean; \
	  cd build/model-fault/proj && patch -p1 < tests/faults/dist_mirror_width.patch && \
	  echo "== with tests/faults/dist_mirror_width.patch" && signoff sim signoff/horiref.toml model --corner tt -j 1 --out build/fault; } \
	  2>&1 | tee doc/records/model-fault.txt

# 300 whole-circuit samples at tt (trim_mc and each sample's untrimmed slope), and their figures a
# sample with the identity of the circuit they ran on: the model bench compares its spread with
# this record and fails when the record's circuit is not the tree's (benches/trim_run.py record).
MC_SAMPLES ?= 300
mc300: layout
	rm -rf build/mc300
	{ $(XSTAMP); signoff sim sweeps/long.toml trim_mc --corner tt --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc300; \
	  $(PYTHON) benches/trim_run.py record build/mc300; } 2>&1 | tee doc/records/mc300.txt

startup-slow: layout
	{ $(XSTAMP); for c in tt slow fast; do signoff sim sweeps/long.toml startup_slow --corner $$c --out build/startup-slow-$$c; done; } \
	  2>&1 | tee doc/records/startup-slow.txt

# The crossings of the specification's ranges (sweeps/crossings.toml: drawn leaves extracted, headroom
# on the schematic) and the headroom record (R1). The emi runs are at 3.3 V, as the row: there
# ss_cold_3v6 is the slow corner and ff_hot_2v7 the fast one, and only the other five add a case.
CROSSINGS = ss_cold_3v6,ff_hot_2v7,ss_bcs,ff_wcs,sf_cold_2v7,fs_hot_2v7,ss_hot_2v7
XSIM = signoff sim sweeps/crossings.toml -j $(JOBS)

headroom:
	{ $(STAMP); $(XSIM) headroom --schematic --corner tt,slow,fast,$(CROSSINGS) --out build/headroom; \
	  for f in build/headroom/spec/headroom/*/command.log; do echo "== $$f"; cat $$f; done; } 2>&1 | tee doc/records/headroom.txt

crossings: layout
	{ $(XSTAMP); \
	  $(XSIM) whole stab_bg stab_vi --corner $(CROSSINGS) --out build/crossings-a; \
	  $(XSIM) startup --corner $(CROSSINGS) --samples 10 --out build/crossings-b; \
	  $(XSIM) emi --corner $(CROSSINGS) --at vdd=3.3 --at f_emi=1e6,1e8 --out build/crossings-c; \
	  $(XSIM) headroom --schematic --corner $(CROSSINGS) --out build/crossings-d; } 2>&1 | tee doc/records/crossings.txt

# stab_bg alone at the crossings (its bench gained rshunt after `make crossings` found no operating
# point at ss_cold_3v6; design note 39).
crossings-stab-bg:
	{ $(STAMP); $(XSIM) stab_bg --corner $(CROSSINGS) --out build/crossings-e; } 2>&1 | tee doc/records/crossings-stab_bg.txt

# F2: the EMI shift at 1 MHz at the crossings, drawn leaves extracted (the part of `make crossings`
# that the review of the landed design asked to see on the drawn core).
crossings-emi: layout
	{ $(XSTAMP); $(XSIM) emi --corner $(CROSSINGS) --at vdd=3.3 --at f_emi=1e6 --out build/crossings-emi; } \
	  2>&1 | tee doc/records/crossings-emi.txt

# Block benches whose figures the docs cite (D4, D7, D10, the second review's case 1).
blocks:
	{ $(STAMP); \
	  $(XSIM) dist --corner tt --samples 30 --out build/blocks-a; \
	  $(XSIM) trim_rt --corner tt,slow,fast --out build/blocks-b; \
	  $(XSIM) lshift --corner ss_cold_3v6 --out build/blocks-c; \
	  $(XSIM) bg_startup --corner fast --at temp=-40 --samples 10 --out build/blocks-d; } 2>&1 | tee doc/records/blocks.txt

clean:
	rm -rf build
