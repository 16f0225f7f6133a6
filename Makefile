# VELTA: matched primitives for IHP SG13G2
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3

RECORDS := $(wildcard cells/*.params)
CELLS := $(notdir $(RECORDS:.params=))
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
# modulator blocks, drawn from the primitives
BLOCK_RECORDS := $(wildcard sosdm/cells/*.params)
BLOCKS := $(notdir $(BLOCK_RECORDS:.params=))
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
BLOCK_SPICE := $(BLOCKS:%=build/spice/%.spice)
LIB := $(wildcard lib/velta/*.tcl) lib/build.tcl lib/netlist.tcl

.PHONY: all gds spice test layout check datasheet cic loop clean

all: gds spice

gds: $(GDS) $(BLOCK_GDS)
spice: $(SPICE) $(BLOCK_SPICE)

build/gds/%.gds: cells/%.params $(LIB) lib/extblock.py
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) lib/build.tcl $< $@ > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@
	$(PYTHON) lib/extblock.py $@

build/spice/%.spice: cells/%.params $(LIB)
	tclsh lib/netlist.tcl $< $@

build/gds/%.gds: sosdm/cells/%.params $(LIB) lib/extblock.py
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) lib/build.tcl $< $@ > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@
	$(PYTHON) lib/extblock.py $@

build/spice/%.spice: sosdm/cells/%.params $(LIB)
	tclsh lib/netlist.tcl $< $@

# the CIC decimator as a d_cosim library; vlnggen can print an error and still exit 0
build/cic/cic.so: sosdm/rtl/cic.v
	@mkdir -p build/cic
	@rm -rf build/cic/cic.so build/cic/cic_obj_dir
	cd build/cic && ngspice vlnggen ../../sosdm/rtl/cic.v < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cic/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# the stand-alone CIC deck, run by hand
cic: build/cic/cic.so
	@rm -rf build/cic/run
	@mkdir -p build/cic/run
	sed 's|\$$ROOT|$(CURDIR)|g' sosdm/benches/cic.sp > build/cic/run/cic.sp
	cd build/cic/run && OMP_NUM_THREADS=1 ngspice -b cic.sp > run.log 2>&1 || { cat run.log; exit 1; }
	@echo "cic: sndr.vcd, supply.txt, noise.txt and run.log are in build/cic/run"

# the loop model's kernel; model/sosdm.py builds the same file on first use
build/model/sosdm_kernel.so: model/sosdm_kernel.c
	@mkdir -p build/model
	cc -O2 -shared -fPIC -o $@ $< -lm

# the loop sweep and doc/loop.md, outside CI; about 40 minutes on 8 cores
loop: build/model/sosdm_kernel.so
	$(PYTHON) model/loop_sweep.py --fresh

test: all build/cic/cic.so build/model/sosdm_kernel.so
	tclsh tests/cases/all.tcl
	$(MAGIC) tests/cases/draw.tcl > build/draw_test.log 2>&1 || { cat build/draw_test.log; exit 1; }
	@grep '^magic:' build/draw_test.log
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/cases

# the layout check on every built primitive
layout: gds
	$(PYTHON) check/layout.py $(GDS)

check: test layout
	@status=0; \
	for config in signoff/primitives.toml signoff/sosdm.toml; do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "open list (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# doc/primitives.md from the last signoff run of the primitives; run by hand after make check
datasheet:
	$(PYTHON) doc/primitives.py

clean:
	rm -rf build
