SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
JOBS ?= 8
RTL := rtl/sequencer.sv
TB := tb/column_top.sv tb/pattern.sv
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl gds core-png sim check signoff crossings offset-corners offset-pooled model-params model-record flow plots clean

all: rtl gds

rtl: build/rtl/column_top.vvp

build/rtl/column_top.vvp: $(TB) $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(TB) $(RTL)

# drawn core, never committed
# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them again, so builds that run at the same
# time each get a folder of their own.
gds:
	folder=$$(mktemp -d) && status=0 && TMPDIR=$$folder $(KLAYOUT) -r layout/sense_core.py || status=1; \
	rm -rf $$folder; exit $$status

core-png: gds
	folder=$$(mktemp -d) && status=0 && TMPDIR=$$folder $(KLAYOUT) -r layout/plot_core.py || status=1; \
	rm -rf $$folder; exit $$status

sim: rtl gds
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)

check: rtl
	python3 -m pytest -q tests

signoff: rtl gds
	$(SIGNOFF) run signoff/sense_core.toml
	$(SIGNOFF) run signoff/column.toml

# shortest bench of each block at the crossings of the supply and temperature ranges, outside CI
CROSSING_BENCHES := cell preamp latch sense

crossings: gds
	status=0; \
	$(SIGNOFF) sim signoff/column.toml $(CROSSING_BENCHES) -j $(JOBS) --corner ss_cold --at temp=105 --out build/crossings/ss_1v08_105c || status=1; \
	$(SIGNOFF) sim signoff/column.toml $(CROSSING_BENCHES) -j $(JOBS) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_1v08_105c || status=1; \
	$(SIGNOFF) sim signoff/column.toml $(CROSSING_BENCHES) -j $(JOBS) --corner ff_hot --at temp=-20 --out build/crossings/ff_1v32_m20c || status=1; \
	exit $$status

# offset samples at the corners that ci leaves out
offset-corners: gds
	$(SIGNOFF) sim signoff/column.toml offset --corner ss_cold,sf_cold,fs_hot --samples 30 -j $(JOBS) --out build/offset-corners

# offset sigma at ff_hot pooled over ci's draw and two more, outside ci
# --seed N draws samples N * 10000 + 1 onward, so seeds 1 and 2 repeat none of ci's samples 1 to 30.
# A draw with an unmet row is still pooled, and the target fails afterwards.
offset-pooled: gds
	status=0; \
	for seed in 1 2; do \
		$(SIGNOFF) sim signoff/column.toml offset --corner ff_hot --samples 30 --seed $$seed -j $(JOBS) --out build/offset-pooled/seed$$seed || status=1; \
	done; \
	python3 benches/offset_pool.py --corner ff_hot $(OFFSET_VALUES) build/offset-pooled/seed1/spec/values.csv build/offset-pooled/seed2/spec/values.csv || status=1; \
	exit $$status

# typical model parameters for the logic bench, from the model bench at tt
model-params: gds
	$(SIGNOFF) sim signoff/column.toml model --corner tt --out build/model-params
	cp build/model-params/spec/model/tt/column_params.svh model/typical/column_params.svh

# read errors of the model against bitline split, outside ci
OFFSET_VALUES ?= build/signoff/column/spec/values.csv
READS ?= 5000
model-record:
	python3 benches/model_record.py --values $(OFFSET_VALUES) --params model/typical --reads $(READS) --jobs $(JOBS) --out build/model-record

# sequencer through the kit's stock openroad flow
flow:
	sh flow/run.sh

# datasheet curves, outside ci
plots: gds
	$(SIGNOFF) sim signoff/column.toml sense --corner tt,ss_cold,ff_hot --at split=0.02,0.03,0.05,0.1,0.2 -j $(JOBS) --out build/plots/sense
	$(SIGNOFF) sim signoff/column.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j $(JOBS) --out build/plots/model
	$(SIGNOFF) sim signoff/column.toml offset --samples 30 --corner tt,ff_hot -j $(JOBS) --out build/plots/offset
	$(SIGNOFF) sim signoff/column.toml preamp --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at droop=0,0.05,0.1,0.15,0.2,0.25,0.3 -j $(JOBS) --out build/plots/preamp
	python3 doc/plots.py build/plots

clean:
	rm -rf build
