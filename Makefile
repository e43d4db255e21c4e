CONFIG := signoff/modulator.toml
PYTHON ?= python3

.PHONY: all run test signoff comparator crossings layout layout-rules layout-plot clean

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

# drawn first ota, and its picture for the documents
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota1.py

# the kit's LU.b and wide-metal spacing, measured on the drawing
layout-rules: layout
	$(PYTHON) tools/rule_figures.py build/gds/ota1.gds --check

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

clean:
	rm -rf build
