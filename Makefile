SIGNOFF ?= signoff
CORNER ?= tt
RTL := rtl/sequencer.sv
TB := tb/column_top.sv tb/pattern.sv

.PHONY: all rtl sim check signoff clean

all: rtl

rtl: build/rtl/column_top.vvp

build/rtl/column_top.vvp: $(TB) $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(TB) $(RTL)

sim: rtl
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)

check: rtl
	python3 -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/column.toml

clean:
	rm -rf build
