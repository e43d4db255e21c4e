CONFIG := signoff/modulator.toml
PYTHON ?= python3

.PHONY: all run test signoff comparator crossings sar decim flow layout layout-rules layout-plot model-records model-seeds trimmed overload plots model-verilator clean

all: test

# whole modulator at tt, printing ones density and power
run:
	signoff sim $(CONFIG) mod_dc25 --corner tt

test:
	$(PYTHON) -m pytest -q tools/tests

signoff:
	signoff run $(CONFIG)

# decision delay at the slow cold corner
comparator:
	signoff sim $(CONFIG) comparator --corner ss_cold

# shortest block benches at the corner crossings, then the modulator at ff, 1.08 V, 105 C
crossings:
	tools/crossings.sh

# trim search testbench on the model, and the reset test
sar:
	signoff sim $(CONFIG) sar_bench --corner tt -j 1
	signoff sim $(CONFIG) sar_reset --corner tt -j 1

# decimator bench, the model's bitstreams through the whole logic
decim:
	signoff sim $(CONFIG) decim_bench --corner tt -j 1 --out build/decim

# stock openroad flow on the whole logic (trim search, chop divider and decimator), into build/flow
flow:
	tools/sar_flow.sh

# drawn blocks, and their pictures for the documents. the kit's pcell library
# writes its preprocessed modules under fixed names in the temporary folder and
# deletes them, so two trees drawing at once each need a folder of their own.
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

DRAWN := ota1 ota2 comparator

layout:
	for block in $(DRAWN); do $(KLAYOUT) -zz -r layout/$$block.py || exit 1; done

# the kit's LU.b and wide-metal spacing, measured on each drawing
layout-rules: layout
	for block in $(DRAWN); do $(PYTHON) tools/rule_figures.py build/gds/$$block.gds --check || exit 1; done

layout-plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# sndr against input and overload recovery, from the tt parameters of a fresh model_sine run
model-records: layout
	signoff sim $(CONFIG) model_sine --corner tt -j 1 --out build/records
	$(PYTHON) tools/model_records.py build/records/spec/model_sine/tt --work build/records/model --jobs 2

# model_sine at every corner, then its tones again with a second seed set
model-seeds: layout
	signoff sim $(CONFIG) model_sine --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/seeds
	for corner in tt ss_cold ss_hot ff_hot; do \
		$(PYTHON) tools/model_run.py retone build/seeds/spec/model_sine/$$corner --first-seed 6 --chop || exit 1; \
		$(PYTHON) tools/model_run.py retone build/seeds/spec/model_sine/$$corner --first-seed 6 || exit 1; \
	done

# the trimmed mode's mod_dc25 at the three other corners, outside ci
trimmed: layout
	signoff sim $(CONFIG) mod_dc25_trimmed --corner ss_cold,ss_hot,ff_hot -j 3 --out build/trimmed

# overload of 1.3 times full scale for 64 clocks, then +25%, conversion mode, outside ci
overload: layout
	signoff sim $(CONFIG) mod_overload --corner ss_cold,ff_hot -j 2 --out build/overload

# datasheet plots; sndr_amplitude.png is redrawn from doc/model_records.csv
plots: layout
	signoff sim $(CONFIG) model_sine --corner tt -j 1 --out build/plots/sine
	signoff sim $(CONFIG) ota1_ac trim_range --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/plots/blocks
	$(PYTHON) tools/plots.py build/plots
	$(PYTHON) tools/decim_response.py

# the model built by verilator, compared bit for bit with icarus
model-verilator:
	$(PYTHON) tools/model_verilator.py --work build/verilator --jobs 2

clean:
	rm -rf build
