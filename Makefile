# Hacstep: the make targets of the specification (Part 1), in the order the team works.
# The sign-off of every row is `signoff` (signoff/hacstep.toml); only SIGNOFF PASS is signed off.

CONFIG  := signoff/hacstep.toml
SIGNOFF ?= signoff
IVERILOG := iverilog -g2012 -Wall

.PHONY: all rtl tables typ corners mc layout trim model logic datasheet test clean

all: typ

# The decoder's RTL as the benches run it: d_cosim (Icarus) and the static levels of one code.
rtl: build/rtl/hacstep_decoder_cosim.vvp build/rtl/hacstep_decoder_levels.vvp

build/rtl/hacstep_decoder_cosim.vvp: rtl/hacstep_decoder.sv benches/hacstep_decoder_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -s hacstep_decoder_cosim -o $@ $^

build/rtl/hacstep_decoder_levels.vvp: rtl/hacstep_decoder.sv benches/hacstep_decoder_levels.sv
	mkdir -p build/rtl
	$(IVERILOG) -s hacstep_decoder_levels -o $@ $^

build/rtl/hacstep_decoder_tb.vvp: rtl/hacstep_decoder.sv tb/hacstep_decoder_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -s hacstep_decoder_tb -o $@ $^

# gm/ID tables, switch on-resistance and tail headroom (writes docs/tables.md, CSVs under build/tables).
tables:
	python3 scripts/tables.py

# The whole PGA at typical over the code ramp: 64 codes of each region, four runs side by side
# (the typ row holds its corner, tt, and its regions).
typ: rtl
	$(SIGNOFF) sim $(CONFIG) typ

# The production trim at typical, and the region bases after it.
trim: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner tt

# The decoder: its own self-checking bench over all 512 codes, and a synthesis check.
logic: build/rtl/hacstep_decoder_tb.vvp
	vvp -n build/rtl/hacstep_decoder_tb.vvp
	yosys -q -p 'read_slang rtl/hacstep_decoder.sv; synth -top hacstep_decoder; check -assert; stat'

# Not built yet: each stands in signoff/pending.
corners mc layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

# The project's test: the decoder's bench, then the whole sign-off.
test: rtl build/rtl/hacstep_decoder_tb.vvp
	vvp -n build/rtl/hacstep_decoder_tb.vvp
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
