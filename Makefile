CONFIG := signoff/prasettle.toml
RTL := rtl/sequencer_cosim.sv rtl/sequencer.sv
DRAWN := bias ota nuller
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl stress layout kitrules wells test unit model-verilator signoff convert model logic flow flow-png plots crossings compare offset300 clean

all: rtl stress layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

# Node list of every device of the column, for the convert bench's device-voltage measurement
stress: build/stress/convert.inc

build/stress/convert.inc: benches/column.inc benches/measure.py $(wildcard cells/*.spice)
	mkdir -p build/stress
	python3 benches/measure.py save-lines benches/column.inc xdut $(wildcard cells/*.spice) > $@

# Drawn blocks: build/gds/BLOCK.gds and the committed picture doc/layout/BLOCK.png
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py
	$(KLAYOUT) -r layout/draw.py -rd blocks=$*

# The project's own measurement of LU.b and the wide-metal spacing rules on every drawn block
kitrules: layout
	python3 layout/kitrules.py $(DRAWN:%=build/gds/%.gds)

# Area and perimeter of every n-well of the drawn blocks, for the well junctions in cells/column.spice
wells: layout
	python3 layout/wells.py $(DRAWN:%=build/gds/%.gds)

# Project tests, then the whole sign-off on every configuration, with the release bars
test: unit kitrules model-verilator signoff

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Under --release signoff fails every open item except a row recorded as out of reach (three attempts'
# records in doc/attempts), which it leaves open with exit 0. Such a configuration ends SIGNOFF OPEN, so the
# gate takes PASS, or OPEN with exit 0, and prints the rows that stand out of reach.
signoff: rtl stress layout
	cat signoff/pending
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  status=0; signoff run --release $$config > $$log 2>&1 || status=$$?; \
	  cat $$log; \
	  test $$status -eq 0; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	  grep 'recorded as out of reach' $$log || true; \
	done

# The model in Verilator, one conversion
model-verilator:
	rm -rf build/model-verilator
	verilator --binary --timing -j 2 --top-module model_tb -Mdir build/model-verilator -o model_tb \
	  tb/model_tb.sv model/colamp_model.sv
	build/model-verilator/model_tb

# Model parameters, the model and the transistors on the settling bench, at the typical corner
model: rtl stress layout
	signoff sim $(CONFIG) model --corner tt

# Sequencer bench around the model and the reset test, in Icarus
logic:
	python3 tb/run.py

# Sequencer through the stock OpenROAD flow into build/flow, with its three figures
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	bash flow/run.sh

$(FLOW_GDS): rtl/sequencer.sv flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/run.sh flow/report.py
	bash flow/run.sh

# Committed picture of the routed sequencer
flow-png: $(FLOW_GDS)
	$(KLAYOUT) -r flow/picture.py -rd gds=$(FLOW_GDS) -rd png=doc/layout/sequencer.png

# Typical-corner conversion sequence, held outputs against the zero-charge output plus Q/Cf
convert: rtl stress layout
	signoff sim $(CONFIG) convert --corner tt
	grep -v '^charge_fc' build/signoff/prasettle.sim.convert/spec/convert/tt/post.log

# Datasheet curves: settle, loop and convert at tt, slow and fast and the offset samples, drawn into doc/plots
# --corner puts every row of these benches at all three corners, so a row held at typical alone (power)
# misses at fast and sim exits non-zero. plots.py then checks every run file that it reads.
PLOT_SAMPLES := 30

plots: rtl stress layout
	rm -rf build/plots && mkdir -p build/plots
	signoff sim $(CONFIG) settle loop convert --corner tt,slow,fast -j 2 --out build/plots/corners > build/plots/corners.txt 2>&1 \
	  || echo "signoff sim of settle, loop and convert exited non-zero (a row missed or a run failed), see build/plots/corners.txt"
	signoff sim $(CONFIG) offset --corner tt --samples $(PLOT_SAMPLES) -j 2 --out build/plots/offset > build/plots/offset.txt 2>&1 \
	  || echo "signoff sim of offset exited non-zero (a row missed or a run failed), see build/plots/offset.txt"
	python3 doc/plots/plots.py --runs build/plots --samples $(PLOT_SAMPLES)

# LONGER SWEEPS
# Each run has its own folder; tabulate.py fails on any run that left no value, so a failed run is seen.
CROSSING_CONFIG := signoff/crossings/crossings.toml
CROSSINGS := sf_3v0_0c fs_3v0_100c ss_3v0_100c ff_3v6_0c ff_3v0_100c ss_3v6_0c ss_bcs ff_wcs ss_0c_shifter sf_0c_shifter
CORNERS := tt slow fast $(CROSSINGS)
JOBS ?= 8
SIM = sh -c 'signoff sim $$0 $$1 --schematic --corner $$2 --out $$3/$$1_$$2 > $$3/$$1_$$2.txt 2>&1 || echo "$$1 at $$2 exited non-zero (a row missed or a run failed), see $$3/$$1_$$2.txt"'
columns = $(foreach corner,$(CORNERS),$(corner) $(2)/$(1)_$(corner)/spec/values.csv $(corner))

# Shortest bench of each block, and the settling bench, at the sign-off corners and every crossing
crossings: rtl stress layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in loop operating startup shifter settle; do for corner in $(CORNERS); do \
	  echo $(CROSSING_CONFIG) $$bench $$corner build/crossings; done; done | xargs -P $(JOBS) -n 4 $(SIM)
	python3 benches/tabulate.py corners phase_margin reset_phase_margin -- $(call columns,loop,build/crossings)
	python3 benches/tabulate.py corners nulling_tracking_everywhere input_headroom_everywhere \
	  -- $(call columns,operating,build/crossings)
	python3 benches/tabulate.py corners startup -- $(call columns,startup,build/crossings)
	python3 benches/tabulate.py corners reset_open rail_level rail_headroom switch_drive rail_dip rail_residue -- $(call columns,shifter,build/crossings)
	python3 benches/tabulate.py corners settling settle_step settling_tail -- $(call columns,settle,build/crossings)

# The replica-biased M16 against a fixed rppd at its typical value, in a patched copy of the project
compare: rtl stress layout
	rm -rf build/compare && mkdir -p build/compare/runs build/compare/rppd/runs
	rsync -a --exclude build --exclude .git ./ build/compare/rppd/
	patch -d build/compare/rppd -p1 < variants/fixed_rppd.patch
	$(MAKE) -C build/compare/rppd rtl stress layout
	for bench in loop settle; do for corner in $(CORNERS); do \
	  echo $(CROSSING_CONFIG) $$bench $$corner build/compare/runs; done; done | xargs -P $(JOBS) -n 4 $(SIM)
	cd build/compare/rppd && for bench in loop settle; do for corner in $(CORNERS); do \
	  echo $(CROSSING_CONFIG) $$bench $$corner runs; done; done | xargs -P $(JOBS) -n 4 $(SIM)
	@echo "M16 with its replica:"
	python3 benches/tabulate.py corners phase_margin reset_phase_margin -- $(call columns,loop,build/compare/runs)
	python3 benches/tabulate.py corners settling -- $(call columns,settle,build/compare/runs)
	@echo "fixed rppd:"
	python3 benches/tabulate.py corners phase_margin reset_phase_margin -- $(call columns,loop,build/compare/rppd/runs)
	python3 benches/tabulate.py corners settling -- $(call columns,settle,build/compare/rppd/runs)

# Input offset over 300 mismatch samples at the typical corner
offset300: rtl stress layout
	rm -rf build/offset300
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j $(JOBS) --out build/offset300 > build/offset300.txt
	python3 benches/tabulate.py samples offset_mv build/offset300/spec/offset/tt_sample_*/run.log

clean:
	rm -rf build
