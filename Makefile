CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/saadrv.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIM = build/signoff/saadrv.sim.$(1)/spec/$(1)/$(CORNER)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

# drawn blocks: one Magic script each in layout/, one analog configuration each in signoff/
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(DRAWN:%=build/layout/%.gds)
PACKAGES := build/python-packages

.PHONY: tb eye ac noise mc model longeye crossings range traces transfer stimulus plots datasheet test check signoff $(SIGNOFF_RUNS) layout drc lvs pex

# whole channel at one corner; the laser-current record stays in build/tb/CORNER.
# signoff sim exits 1 when a row misses (printed above, and make check judges it), so exit 1
# still copies the record. A missing or truncated record then fails cp or eye.measure.
tb: $(GDS) $(PACKAGES)
	signoff sim $(CONFIG) eye --corner $(CORNER) || [ $$? -eq 1 ]
	mkdir -p build/tb/$(CORNER)
	cp $(call SIM,eye)/eye.dat $(call SIM,eye)/run.log build/tb/$(CORNER)/

eye: tb
	$(PYTHON) -m eye.measure --dir build/tb/$(CORNER) --bit-rate 2.56e9

ac: $(GDS)
	signoff sim $(CONFIG) ac --corner $(CORNER)

noise: $(GDS)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# offset over 50 fixed-seed mismatch samples at tt
mc: $(GDS)
	signoff sim $(CONFIG) offset --corner tt --samples 50

# block fits, the real-number model and the transistors at one corner; the fitted parameters
# and the bench's log stay in build/model/CORNER
model: $(GDS) $(PACKAGES)
	signoff sim $(CONFIG) model --corner $(CORNER) || [ $$? -eq 1 ]
	mkdir -p build/model/$(CORNER)
	cp $(call SIM,model)/params.txt $(call SIM,model)/command.log build/model/$(CORNER)/

# PRBS15 on the model with the corner's fitted parameters: record, figures and eye plot in
# build/longeye/CORNER
longeye: model
	$(PYTHON) -m model.longeye --params build/model/$(CORNER)/params.txt --out build/longeye/$(CORNER) \
	    --title "Model, PRBS15 at 2.56 Gb/s, 6 mA modulation, 4 mA bias, $(CORNER) (make longeye)"

# each block's shortest bench at the crossings of the ranges, outside CI; every run goes
# ahead and the target fails at the end if any did
CROSSINGS := benches/crossings/crossings.toml
crossings: $(GDS)
	@status=0; \
	for corner in ss_lowrc ff_hot; do \
	    for bench in ac modulation compliance eye; do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner || status=1; \
	    done; \
	done; \
	for bench in compliance eye_max; do \
	    signoff sim $(CROSSINGS) $$bench --corner ss_cold_max || status=1; \
	done; \
	exit $$status

# the eye at the ends of the guaranteed range at the four corners, outside CI, in one run whose
# records and tables stay in build/range; it fails when any row misses there
RANGE := benches/range/range.toml
JOBS ?= $(shell nproc)
range: $(GDS) $(PACKAGES)
	signoff sim $(RANGE) eye_8ma_4ma eye_3ma_9ma eye_1ma_9ma --corner tt,ss,ss_cold,ff -j $(JOBS) --out build/range

# the eye through both board traces, outside CI, with records and tables in build/traces: each
# trace at its code at the four corners, every EQ code through each trace at tt, and code 3 with
# no trace at tt; then each trace's insertion loss. Every run goes ahead, and the target fails at
# the end if any row missed.
TRACES := benches/traces/traces.toml
traces: $(GDS) $(PACKAGES)
	@status=0; \
	signoff sim $(TRACES) eye_trace6 eye_trace12 --corner tt,ss,ss_cold,ff -j $(JOBS) --out build/traces/corners || status=1; \
	signoff sim $(TRACES) eye_trace6 eye_trace12 --corner tt --at eqcode=0,1,2,3 -j $(JOBS) --out build/traces/codes || status=1; \
	signoff sim $(TRACES) eye_eq3 --corner tt --out build/traces/eq3 || status=1; \
	mkdir -p build/traces/loss; \
	(cd benches/traces && ngspice -b loss.sp) > build/traces/loss/loss.log 2>&1 || status=1; \
	grep -E '^(loss|delay)[0-9]+_[0-9a-z_]+ = [0-9.]+$$' build/traces/loss/loss.log | tee build/traces/loss/figures.txt; \
	test $$(wc -l < build/traces/loss/figures.txt) -eq 8 || status=1; \
	exit $$status

# every MOD and BIAS code at one corner, outside CI, with the table in build/transfer/CORNER;
# each corner has its own run folder, so two corners can run at once
TRANSFER := benches/transfer/transfer.toml
transfer: $(GDS) $(PACKAGES)
	signoff sim $(TRANSFER) transfer --corner $(CORNER) --out build/transfer/$(CORNER)/run
	cp build/transfer/$(CORNER)/run/spec/transfer/$(CORNER)/transfer.csv build/transfer/$(CORNER)/
	$(PYTHON) benches/transfer/transfer.py --table build/transfer/$(CORNER)/transfer.csv

stimulus:
	$(PYTHON) -m eye.prbs --name prbs7_2g56 --bit-rate 2.56e9 --first one --out benches/stim/prbs7_2g56.spice
	$(PYTHON) -m eye.prbs --name prbs7_2g56_zero --bit-rate 2.56e9 --first zero --out benches/stim/prbs7_2g56_zero.spice
	$(PYTHON) -m eye.prbs --name prbs7_5g12 --bit-rate 5.12e9 --first one --out benches/stim/prbs7_5g12.spice

# Python packages that the benches' measurement and the tests import
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# One GDS a drawn block, built once as a file target for the targets that simulate it.
# Magic exits 0 after an error in the script, so the GDS is removed first and a missing one fails.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@ build/layout/$*.mag
	$(MAGIC) $< < /dev/null
	test -s $@

# every drawn block anew (a fault's patched script too)
layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

drc: layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc || exit 1; done

lvs: layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only lvs || exit 1; done

# extracted blocks in build/extracted, then ac and eye of the whole channel on them
pex: layout
	@for cell in $(DRAWN); do \
	    signoff run signoff/$$cell.toml --only pex && signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) eye --corner $(CORNER)

# eye diagrams at tt and ss from the last sign-off run, and each drawn block with its size
# (klayout module in PYTHON_EXE)
SIGNOFF_EYE = build/signoff/saadrv/spec/eye/$(1)/eye.dat
EYE_TITLE = PRBS7 at 2.56 Gb/s, 6 mA modulation, 4 mA bias, $(1) (signoff run $(CONFIG))
plots: $(GDS)
	$(PYTHON) -m eye.plot $(call SIGNOFF_EYE,tt) --out doc/eye_tt.png --title "$(call EYE_TITLE,tt)"
	$(PYTHON) -m eye.plot $(call SIGNOFF_EYE,ss) --out doc/eye_ss.png --title "$(call EYE_TITLE,ss)"
	$(PYTHON) -m eye.plot build/signoff/saadrv/spec/eye_trace12/tt/eye.dat --data-start 24e-9 --out doc/eye_trace12_tt.png \
	    --title "Through the 12 dB trace at EQ code 3, PRBS7 at 2.56 Gb/s, 6 mA on 4 mA, tt (signoff run $(CONFIG))"
	@for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds --out doc/$${cell}_layout.png && \
	    $(PYTHON_EXE) layout/size.py build/layout/$$cell.gds > build/layout/$${cell}_size.txt || exit 1; \
	done

# doc/datasheet.md from the last sign-off run of every configuration, which make check leaves;
# it never starts one, so a missing run stops it before the longer targets
datasheet:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    test -s build/signoff/$$name/spec/values.csv || \
	        { echo "datasheet: no sign-off run of $$config in build/signoff (make check)" >&2; exit 1; }; \
	done
	$(MAKE) transfer CORNER=tt
	$(MAKE) range || echo "datasheet: make range missed a row (signoff/pending lists it); its records are read all the same"
	$(MAKE) longeye CORNER=tt
	$(MAKE) longeye CORNER=ss
	$(MAKE) plots
	$(PYTHON) doc/datasheet.py

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

check: test signoff

# one target a configuration, so that make -j runs them side by side
signoff: $(SIGNOFF_RUNS)
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending

$(SIGNOFF_RUNS): signoff-%: $(GDS) $(PACKAGES)
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml
