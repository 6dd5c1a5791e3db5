SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
JOBS ?= 8
RTL := rtl/sequencer.sv
TB := tb/column_top.sv tb/pattern.sv
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl gds core-png sim check signoff crossings offset-corners clean

all: rtl gds

rtl: build/rtl/column_top.vvp

build/rtl/column_top.vvp: $(TB) $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(TB) $(RTL)

# drawn core, never committed
gds:
	$(KLAYOUT) -r layout/sense_core.py

core-png: gds
	$(KLAYOUT) -r layout/plot_core.py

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

clean:
	rm -rf build
