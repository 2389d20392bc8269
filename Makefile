# Stereo class-D headphone output, SKY130

CONFIG := signoff/headdrive.toml
CHANNEL_CONFIG := signoff/hd_chan.toml
# Benches that the sign-off configuration leaves out run from a copy that adds them.
BENCH_CONFIG := build/benches.toml
CORNER ?= tt
TOP_BENCHES := output idle tone isolation isolation_48 isolation_16 startup sequence hold deadtime \
    deadtime_start pvdd_late pvdd_drop low_pvdd ramp ramp_off deadtime_idle cosim_check
OTHER_CORNERS := ss_cold ss_hot ff_cold
ALL_CORNERS := tt $(OTHER_CORNERS)
RUN := sh benches/run_benches.sh $(BENCH_CONFIG)

.PHONY: all build cosim model flow model-records datasheet-plots layout extract bench-config settle typical pvdd-corners sequence-corners \
    isolation-corners ramp-corners ramp-fade crossings test unit rtl-test signoff pending tone-codes layout-plot clean

all: build

# BUILD
# The logic images, and the logic outputs that the transistor benches replay (build/stim)
build: cosim model

cosim:
	sh benches/cosim/build.sh

# The behavioural model in Verilator, and the 1 kHz tones that its bench plays: -60 dBFS for the dynamic
# range (20 ms of settling and 0.5 s recorded, 800000 carriers), then 0 dBFS in one channel with the other at
# mid code for crosstalk and -1.5 dBFS for THD+N (5 ms and 0.1 s, 162000 carriers)
model:
	sh model/build.sh
	python3 model/modulator.py tone --frequency 1000 --level -60 --samples 1600000 --output build/model/tone_m60_1k.txt
	python3 model/modulator.py tone --frequency 1000 --level 0 --samples 324000 --idle right \
	    --output build/model/tone_0_1k_left.txt
	python3 model/modulator.py tone --frequency 1000 --level 0 --samples 324000 --idle left \
	    --output build/model/tone_0_1k_right.txt
	python3 model/modulator.py tone --frequency 1000 --level -1.5 --samples 324000 --output build/model/tone_m1.5_1k.txt

# The PWM logic through the stock ORFS flow, timed at its slow and fast corners (build/flow)
flow:
	sh flow/run.sh

# The drawn channel: GDS from its script, then Magic's extraction with the parallel fingers merged
layout:
	mkdir -p build/layout
	python3 layout/hd_chan.py build/layout/hd_chan.gds

extract: layout
	signoff extract layout/extract.toml hd_chan
	python3 layout/merge_fingers.py build/extracted/hd_chan.spice build/extracted/hd_chan_merged.spice

# Every bench of the configuration simulates the drawn channel, so its extraction comes first.
bench-config: build extract
	mkdir -p build
	cp $(CONFIG) $(BENCH_CONFIG)
	printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.spice"\nminutes = 30\n' \
	    deadtime_idle deadtime_idle cosim_check cosim_check settle settle >> $(BENCH_CONFIG)
	printf '\n[[bench]]\nname = "ramp_off"\ndeck = "benches/ramp_off.spice"\nminutes = 30\n%s\n' \
	    'post = "python3 benches/measure.py click --start 2e-6 --paired"' >> $(BENCH_CONFIG)

# MAIN JOB
# The whole circuit at one corner, every bench side by side, each printing its figures as it ends. The
# rows that miss and the runs that give no figure follow as one table, and the target then fails.
typical: bench-config
	$(RUN) build/typical/$(CORNER) "$(CORNER)" $(TOP_BENCHES)

# RECORDED CORNERS
# Rows that CI holds at tt only, run at the other corners; their figures are recorded in the README.
pvdd-corners: bench-config
	$(RUN) build/corners "$(OTHER_CORNERS)" pvdd_late pvdd_drop

sequence-corners: bench-config
	$(RUN) build/corners "$(OTHER_CORNERS)" sequence

isolation-corners: bench-config
	status=0; $(RUN) build/corners "ss_cold ff_cold" isolation_48 || status=1; \
	    $(RUN) build/corners "$(OTHER_CORNERS)" isolation_16 || status=1; exit $$status

# The disable bench runs two boards for 160 us, about 14 minutes of one core, so it runs here at every corner.
ramp-corners: bench-config
	status=0; $(RUN) build/corners "$(OTHER_CORNERS)" ramp || status=1; \
	    $(RUN) build/corners "$(ALL_CORNERS)" ramp_off || status=1; exit $$status

# The third click attempt: the switching of both channels faded in over 1024 carriers (benches/ramp_fade.py),
# an 800 us run of about 40 minutes of one core at tt, outside CI
ramp-fade: bench-config
	vvp -N build/cosim/hd_pwm_record.vvp +offset:16 +out:build/stim/ramp_long.spice +ramp:1 +stop_ns:800000 \
	    +enable_ns:500 +codes0:tests/cases/codes_idle.txt +ramp:0 > build/stim/ramp_long.log
	python3 benches/ramp_fade.py build/stim/ramp_long.spice build/stim/ramp_fade.spice --carriers 1024 --stop-us 800
	printf '\n[[bench]]\nname = "ramp_fade"\ndeck = "benches/ramp_fade.spice"\nminutes = 120\n%s\n' \
	    'post = "python3 benches/measure.py click --start 0.5e-6"' >> $(BENCH_CONFIG)
	$(RUN) build/corners "$(CORNER)" ramp_fade

# SETTLED START
# The short benches start from the settled state of their board at each corner (benches/settled.spice).
# Each pass runs the settle bench at the four corners from the table of the last pass and writes the next
# table; three passes follow a change of the circuit.
settle: bench-config
	$(RUN) build/settle "$(ALL_CORNERS)" settle
	python3 benches/settle.py build/settle benches/settled.spice

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: build
	sh benches/crossings/run.sh

# TESTS
# The unit and logic tests run before the sign-off, not beside it: beside it they slowed its first runs by
# up to a third (isolation at ff_cold, 511 against 699 s of analysis).
test: build extract pending
	@mkdir -p build
	status=0; $(MAKE) --no-print-directory unit rtl-test || { status=1; echo "make test: the unit or logic tests failed"; }; \
	$(SIGNOFF_BOTH); exit $$status

unit:
	python3 -m pytest -q -p no:cacheprovider tests

rtl-test:
	sh tests/rtl/run.sh

# Both configurations run, and a failure of either fails the target. The channel's checks take one or
# two cores for about two minutes, so they run beside the whole circuit's, and their log is printed after it.
SIGNOFF_BOTH = signoff run $(CHANNEL_CONFIG) > build/signoff_channel.log 2>&1 & channel=$$!; \
	signoff run $(CONFIG) || status=1; wait $$channel || status=1; cat build/signoff_channel.log

signoff: build extract
	@mkdir -p build
	status=0; $(SIGNOFF_BOTH); exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# GENERATED FILES
tone-codes:
	python3 model/modulator.py tone --frequency 12000 --level -1.5 --samples 280 --invert-right --output tests/cases/tone_12k_codes.txt
	python3 model/modulator.py tone --frequency 10000 --level 0 --samples 640 --invert-right --output tests/cases/logic_tone_codes.txt

# LONG MODEL RECORDS AND DATASHEET PLOTS
# From the model bench's characterisation at tt in a run folder of signoff (MODEL_RUN), and the CI figures of
# commit 55e5892 at tt that the plots mark (idle power, output bench); doc/datasheet.md names the runs.
MODEL_RUN ?= build/signoff/headdrive/spec/model/tt

model-records: model
	python3 model/records.py --parameters $(MODEL_RUN)/model_parameters.txt --noise $(MODEL_RUN)/noise/noise.txt \
	    --work build/records/model --doc doc/model_records.md --plot doc/model_spectrum.png

datasheet-plots: model
	python3 doc/plots.py --parameters $(MODEL_RUN)/model_parameters.txt --noise $(MODEL_RUN)/noise/noise.txt \
	    --idle-mw 7.70 --transistor-pos-v 1.45312 --transistor-neg-v 1.35977 --transistor-efficiency-pct 91.9 \
	    --make-startup --work build/plots --out doc

layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd input=build/layout/hd_chan.gds -rd output=doc/hd_chan_layout.png \
	    -rd width=1000 -rd height=900

clean:
	rm -rf build
