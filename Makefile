PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/coiquad.toml
export SIGNOFF_HEADER ?= build/headers/$(CORNER).spice
BLOCKS := bias pfd cp lpf vforce v2i ring outbuf dutyreg tspc23 mmd
HEADERS := build/headers/tt.spice build/headers/ss.spice build/headers/ff.spice

.PHONY: setup check-tools test unit decks $(BLOCKS) mash-cosim dev-loop vco loop signoff pending rtl clean

# set-up
setup: check-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check-tools:
	@for tool in ngspice iverilog vvp tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing the sky130A kit under PDK_ROOT"; exit 1; }

# tests: own tests, block decks, then the whole sign-off
test: setup unit decks signoff

unit: rtl
	$(PYTHON) -m pytest -q tests/cases

build/headers/%.spice: signoff/coiquad.limits.toml benches/header.py
	@mkdir -p $(@D)
	$(PYTHON) benches/header.py $* > $@

rtl: build/rtl/mash111.vvp

build/rtl/mash111.vvp: rtl/mash111.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# block decks at tt
decks: $(BLOCKS)

$(BLOCKS): $(HEADERS)
	$(PYTHON) -m coiquad.ngspice benches/$@_tb.sp

# modulator in d_cosim against its Python reference
mash-cosim: $(HEADERS)
	tclsh benches/cosim/build.tcl build/cosim/mash_cosim.vvp 15 393216 0
	ngspice -b benches/cosim/mash_cosim_tb.sp > build/cosim/mash_cosim_tb.log 2>&1
	$(PYTHON) -m coiquad.mash build/cosim/mash_cosim_tb.txt --nint 15 --frac 393216 --release 35e-9 --reset-ratio 15

# behavioural development loop, outside every row
dev-loop: $(HEADERS)
	$(PYTHON) benches/dev/run_behavioural_loop.py

# signoff benches, one corner while designing
vco loop: $(HEADERS) rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: $(HEADERS) rtl
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
