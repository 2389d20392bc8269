# Stereo class-D headphone output, SKY130

CONFIG := signoff/headdrive.toml
# The sequence bench and the d_cosim check are not in the sign-off configuration, so typical runs
# from a copy that adds them.
BENCH_CONFIG := build/typical.toml
CORNER ?= tt
TOP_BENCHES := cosim_check tone output idle isolation startup deadtime sequence pvdd_late pvdd_drop

.PHONY: all build cosim typical pvdd-corners test unit rtl-test signoff pending tone-codes clean

all: build

# BUILD
# The logic images, and the logic outputs that the transistor benches replay (build/stim)
build: cosim

cosim:
	sh benches/cosim/build.sh

# MAIN JOB
# The whole circuit at one corner, one bench after the other, printing every figure.
typical: build
	mkdir -p build
	cp $(CONFIG) $(BENCH_CONFIG)
	printf '\n[[bench]]\nname = "sequence"\ndeck = "benches/sequence.spice"\nminutes = 60\n' >> $(BENCH_CONFIG)
	printf '\n[[bench]]\nname = "cosim_check"\ndeck = "benches/cosim_check.spice"\n' >> $(BENCH_CONFIG)
	@for bench in $(TOP_BENCHES); do \
	  signoff sim $(BENCH_CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# The PVDD-order rows at the corners that CI leaves out, one corner after the other.
PVDD_CORNERS := ss_cold ss_hot ff_cold
pvdd-corners: build
	@for corner in $(PVDD_CORNERS); do \
	  for bench in pvdd_late pvdd_drop; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# TESTS
test: build unit rtl-test pending signoff

unit:
	python3 -m pytest -q -p no:cacheprovider tests

rtl-test:
	sh tests/rtl/run.sh

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# GENERATED CASES
tone-codes:
	python3 model/modulator.py tone --frequency 6000 --level -1.5 --samples 720 --invert-right --output tests/cases/tone_6k_codes.txt

clean:
	rm -rf build
