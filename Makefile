PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/coiquad.toml
export SIGNOFF_HEADER ?= build/headers/$(CORNER).spice
BLOCKS := bias pfd cp cp_gain lpf vforce v2i ring outbuf dutyreg tspc23 mmd drift
HEADERS := build/headers/tt.spice build/headers/ss.spice build/headers/ff.spice
CELLS := bias pfd cp lpf vforce v2i ring outbuf dutyreg tspc23 retime
VDD = $(shell sed -n 's/^\.param vdd=//p' build/headers/$(CORNER).spice)
BENCH_ENV = SIGNOFF_HEADER=$(abspath build/headers/$(CORNER).spice) SIGNOFF_NETLIST=$(abspath build/cells.spice) \
	SIGNOFF_VDD=$(VDD) SIGNOFF_CORNER=$(CORNER)

.PHONY: setup check-tools test unit decks $(BLOCKS) mash-cosim dev-loop divider loop-full vco loop logic phase-noise phases-temperature signoff pending rtl clean

# set-up
setup: check-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check-tools:
	@for tool in ngspice iverilog vvp tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/sky130A" || { echo "missing the sky130A kit under PDK_ROOT"; exit 1; }

# tests: own tests, block decks, then the whole sign-off
test: setup unit
	$(MAKE) --no-print-directory -j4 decks
	$(MAKE) --no-print-directory signoff

unit: rtl
	$(PYTHON) -m pytest -q tests/cases

build/headers/%.spice: signoff/coiquad.limits.toml benches/header.py
	@mkdir -p $(@D)
	$(PYTHON) benches/header.py $* > $@

# RTL: the committed package must be what coiquad/control.py gives, and any compiler warning fails
RTL_SOURCES := rtl/pll_ctrl_pkg.sv $(filter-out rtl/pll_ctrl_pkg.sv,$(wildcard rtl/*.sv))

rtl: build/rtl/mash111.vvp build/rtl/pll_ctrl.vvp
	$(PYTHON) rtl/gen_pkg.py --check

build/rtl/mash111.vvp: rtl/mash111.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $< 2> $@.log || { cat $@.log; exit 1; }
	@if [ -s $@.log ]; then cat $@.log; rm -f $@; exit 1; fi

build/rtl/pll_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s pll_ctrl -o $@ $(RTL_SOURCES) 2> $@.log || { cat $@.log; exit 1; }
	@if [ -s $@.log ]; then cat $@.log; rm -f $@; exit 1; fi

build/cells.spice: $(CELLS:%=spice/%.sp)
	@mkdir -p $(@D)
	cat $^ > $@

# block decks at tt; the drift deck runs on its own (make drift CORNER=...), since the vco bench's drift
# room covers it at every corner in sign-off, and its last results are in doc/runs
decks: $(filter-out drift,$(BLOCKS))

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

# divider: every ratio at 800 MHz and the highest count frequency
divider: $(HEADERS) build/cells.spice
	@mkdir -p build/divider/$(CORNER)
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath build/divider/$(CORNER)) $(PYTHON) benches/divider.py

# the whole loop on transistors from preset to lock, about an hour a corner; figures go to doc/runs
loop-full: $(HEADERS) build/cells.spice rtl
	@mkdir -p build/loop-full/$(CORNER) doc/runs
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath build/loop-full/$(CORNER)) $(PYTHON) benches/loop.py --full \
	  --stop-us 3 --reltol 3e-3 --plot doc/lock_full_$(CORNER).png > doc/runs/loop_full_$(CORNER).txt
	cat doc/runs/loop_full_$(CORNER).txt

# the model bench alone at CORNER, with its phase noise by source drawn into doc/
phase-noise: $(HEADERS) build/cells.spice
	@mkdir -p build/phase-noise/$(CORNER)
	$(BENCH_ENV) SIGNOFF_DIR=$(abspath build/phase-noise/$(CORNER)) $(PYTHON) benches/model_bench.py \
	  --plot doc/phase_noise_$(CORNER).png | tee doc/runs/model_$(CORNER).txt

# phases bench at tt under mismatch at both ends of the temperature range, three samples each and up to three runs at
# a time; the figures go to doc/runs with the command and commit that made them
PHASES_SAMPLES ?= 3
PHASES_JOBS ?= 3
PHASES_TEMPERATURE = signoff sim $(CONFIG) phases -j $(PHASES_JOBS) --corner tt --at temp=-40,125 --samples $(PHASES_SAMPLES)
phases-temperature: $(HEADERS)
	@mkdir -p build doc/runs
	@status=0; $(PHASES_TEMPERATURE) --out build/signoff/phases-temperature > build/phases_temperature.txt 2>&1 || status=$$?; \
	{ echo "# $(PHASES_TEMPERATURE), commit $$(git rev-parse --short HEAD), schematic"; \
	  cat build/phases_temperature.txt; } > doc/runs/phases_temperature.txt; \
	cat doc/runs/phases_temperature.txt; exit $$status

# signoff benches, one corner while designing, with their progress and a summary at the end
vco loop logic: setup $(HEADERS) rtl
	@tclsh benches/main.tcl $(CONFIG) $@ $(CORNER)

# the open items are printed whatever the verdict; the verdict is the exit status
signoff: $(HEADERS) rtl
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

clean:
	rm -rf build
