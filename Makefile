RANGE ?= L
CODE ?= 8
QUIET ?= 0
CORNER ?= tt
SWEEP ?=
CONFIG = signoff/khaki_band.toml
MODEL = build/model/khaki_band.osdi
BLOCKS = c4_core bias_dac buffer detector
GDS = $(foreach block,$(BLOCKS),build/layout/$(block).gds)

.PHONY: typ corners test unit results runtimes layout fit model datasheet density crossings rates

typ:
	tclsh scripts/typ.tcl $(RANGE) $(CODE) '$(QUIET)'

corners: $(GDS)
	signoff run $(CONFIG)

# input pair densities at ss 0 C and ff 70 C, range L and H codes 2 and 15
density:
	tclsh scripts/density.tcl

# crossings/khaki_band.toml stays outside signoff/, so CI never runs it
crossings: $(GDS)
	tclsh scripts/crossings.tcl

unit:
	tclsh tests/all.tcl

# signoff's own exit code stands: OPEN exits 0, FAIL and ERROR do not
# The configurations read nothing of each other's runs, so they run side by side, each extracting
# the blocks it simulates. Their logs are printed whole, one after another, once all have ended.
CONFIGS = c4_core bias_dac buffer detector khaki_band

test: unit $(GDS)
	rm -f build/signoff_status.txt
	for config in $(CONFIGS); do \
	    (signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1; \
	     echo "$$config $$?" >> build/signoff_status.txt) & \
	done; wait
	for config in $(CONFIGS); do cat build/signoff_$$config.log; done
	test "$$(grep -c ' 0$$' build/signoff_status.txt)" -eq $(words $(CONFIGS))

# seconds of every testbench run and fault of the last runs, into doc/runtimes.md
runtimes:
	tclsh scripts/runtimes.tcl

# the README's results table, from the last signoff run
results:
	tclsh scripts/results.tcl

# each block drawn by Magic
# Magic exits 0 after a script error, so the old GDS is removed first and a failed drawing leaves none.
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null

# every block drawn, signed off on its own, and its picture for the docs
layout: $(GDS)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	for block in $(BLOCKS); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# the behavioural model for loading by hand, compiled for any host
# The model testbench compiles its own copy in its run folder and never reads this one.
$(MODEL): model/khaki_band.va
	mkdir -p build/model
	openvaf --target_cpu generic model/khaki_band.va -o $@

# the model's parameters from block runs at CORNER, its f0 map and the fit of each code
# signoff supplies the corner's models and the extracted blocks. The records stay in build/model/CORNER and
# signoff's own run folder beside them, so the three corners can run at once.
model: $(MODEL) $(GDS)
	test -n "$(CORNER)"
	rm -rf build/model/$(CORNER)
	MODEL_RECORDS=build/model/$(CORNER) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)/run
	test -f build/model/$(CORNER)/f0_map.txt
	cat build/model/$(CORNER)/f0_map.txt

fit:
	tclsh fit/fit.tcl $(RANGE) $(CODE) $(SWEEP)

# from the last whole signoff runs, which must be of this tree, and the model at three corners
RECORDS = $(foreach corner,tt ss_cold ff_hot,build/model/$(corner)/f0_map.txt)

build/model/%/f0_map.txt: $(GDS) $(wildcard model/*.va model/*.tcl model/*.sp.in ip/*.sp) fit/fit.tcl scripts/setting.tcl scripts/text.tcl
	$(MAKE) model CORNER=$*

# supply current against sample rate at tt, with the schematic core
rates:
	tclsh scripts/rates.tcl

build/rates/rates.txt: scripts/rates.tcl scripts/rates.sp.in scripts/setting.tcl scripts/text.tcl $(wildcard ip/*.sp) benches/adc_model.sp benches/fixture.sp
	$(MAKE) rates

datasheet: $(RECORDS) build/rates/rates.txt
	tclsh scripts/datasheet.tcl
