CONFIG := signoff/modulator.toml
PYTHON ?= python3

.PHONY: all run test signoff comparator clean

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

clean:
	rm -rf build
