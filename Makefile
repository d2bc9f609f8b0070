CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/saadrv.toml
CORE := signoff/la_core.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIM = build/signoff/saadrv.sim.$(1)/spec/$(1)/$(CORNER)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tb eye ac noise mc model longeye crossings range transfer stimulus plots datasheet test check layout drc lvs pex

# whole channel at one corner; the laser-current record stays in build/tb/CORNER.
# signoff sim exits 1 when a row misses (printed above, and make check judges it), so exit 1
# still copies the record. A missing or truncated record then fails cp or eye.measure.
tb:
	signoff sim $(CONFIG) eye --corner $(CORNER) || [ $$? -eq 1 ]
	mkdir -p build/tb/$(CORNER)
	cp $(call SIM,eye)/eye.dat $(call SIM,eye)/run.log build/tb/$(CORNER)/

eye: tb
	$(PYTHON) -m eye.measure --dir build/tb/$(CORNER) --bit-rate 2.56e9

ac:
	signoff sim $(CONFIG) ac --corner $(CORNER)

noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)

# offset over 50 fixed-seed mismatch samples at tt
mc:
	signoff sim $(CONFIG) offset --corner tt --samples 50

# block fits, the real-number model and the transistors at one corner; the fitted parameters
# and the bench's log stay in build/model/CORNER
model:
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
crossings: layout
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

# the eye at the ends of the guaranteed range at the four corners, outside CI; every run
# goes ahead and the target fails at the end if any did
RANGE := benches/range/range.toml
range: layout
	@status=0; \
	for corner in tt ss ss_cold ff; do \
	    for bench in eye_8ma_4ma eye_3ma_9ma eye_1ma_9ma; do \
	        signoff sim $(RANGE) $$bench --corner $$corner || status=1; \
	    done; \
	done; \
	exit $$status

# every MOD and BIAS code at one corner, outside CI, with the table in build/transfer/CORNER
TRANSFER := benches/transfer/transfer.toml
transfer: layout
	signoff sim $(TRANSFER) transfer --corner $(CORNER)
	mkdir -p build/transfer/$(CORNER)
	cp build/signoff/transfer.sim.transfer/spec/transfer/$(CORNER)/transfer.csv build/transfer/$(CORNER)/
	$(PYTHON) benches/transfer/transfer.py --table build/transfer/$(CORNER)/transfer.csv

stimulus:
	$(PYTHON) -m eye.prbs --name prbs7_2g56 --bit-rate 2.56e9 --first one --out benches/stim/prbs7_2g56.spice
	$(PYTHON) -m eye.prbs --name prbs7_2g56_zero --bit-rate 2.56e9 --first zero --out benches/stim/prbs7_2g56_zero.spice
	$(PYTHON) -m eye.prbs --name prbs7_5g12 --bit-rate 5.12e9 --first one --out benches/stim/prbs7_5g12.spice

# LA core; writes build/layout/la_core.gds and la_core.mag.
# Magic exits 0 after an error in the script, so the GDS is removed first and a missing one fails.
layout:
	rm -f build/layout/la_core.gds build/layout/la_core.mag
	$(MAGIC) layout/la_core.tcl < /dev/null
	test -s build/layout/la_core.gds

drc: layout
	signoff run $(CORE) --only drc

lvs: layout
	signoff run $(CORE) --only lvs

# extracted core in build/extracted, then ac and eye of the whole channel on it
pex: layout
	signoff run $(CORE) --only pex
	signoff extract $(CORE) la_core
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) eye --corner $(CORNER)

# eye diagrams at tt and ss from the last sign-off run, the core layout and its size
# (klayout module in PYTHON_EXE)
SIGNOFF_EYE = build/signoff/saadrv/spec/eye/$(1)/eye.dat
EYE_TITLE = PRBS7 at 2.56 Gb/s, 6 mA modulation, 4 mA bias, $(1) (signoff run $(CONFIG))
plots: layout
	$(PYTHON) -m eye.plot $(call SIGNOFF_EYE,tt) --out doc/eye_tt.png --title "$(call EYE_TITLE,tt)"
	$(PYTHON) -m eye.plot $(call SIGNOFF_EYE,ss) --out doc/eye_ss.png --title "$(call EYE_TITLE,ss)"
	$(PYTHON_EXE) layout/plot.py build/layout/la_core.gds --out doc/la_core_layout.png
	$(PYTHON_EXE) layout/size.py build/layout/la_core.gds > build/layout/la_core_size.txt

# doc/datasheet.md from the last sign-off run of both configurations, which make check leaves;
# it never starts one, so a missing run stops it before the longer targets
datasheet:
	@test -s build/signoff/saadrv/spec/values.csv -a -s build/signoff/la_core/spec/values.csv || \
	    { echo "datasheet: no sign-off run of both configurations in build/signoff (make check)" >&2; exit 1; }
	$(MAKE) transfer CORNER=tt
	$(MAKE) longeye CORNER=tt
	$(MAKE) longeye CORNER=ss
	$(MAKE) plots
	$(PYTHON) doc/datasheet.py

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
