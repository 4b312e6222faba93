RANGE ?= L
CODE ?= 8
QUIET ?= 0
CORNER ?= tt
SWEEP ?=
CONFIG = signoff/khaki_band.toml
MODEL = build/model/khaki_band.osdi
BLOCKS = c4_core bias_dac buffer detector
GDS = $(foreach block,$(BLOCKS),build/layout/$(block).gds)
MACRO = build/layout/khaki_band.gds
LAYOUT = $(GDS) $(MACRO)

.PHONY: typ corners test unit results runtimes layout extracted fit model datasheet density crossings rates

typ:
	tclsh scripts/typ.tcl $(RANGE) $(CODE) '$(QUIET)'

corners: $(LAYOUT)
	signoff run $(CONFIG)

# input pair densities at ss 0 C and ff 70 C, range L and H codes 2 and 15
density:
	tclsh scripts/density.tcl

# crossings/khaki_band.toml stays outside signoff/, so CI never runs it
crossings: $(LAYOUT)
	tclsh scripts/crossings.tcl

# the views tests read the macro's LEF
unit: build/layout/khaki_band.lef
	tclsh tests/all.tcl

# signoff's own exit code stands: OPEN exits 0, FAIL and ERROR do not
# The configurations read nothing of each other's runs, so they run side by side, each extracting
# the blocks it simulates. Their logs are printed whole, one after another, once all have ended.
# Each .noise run of the flat macro holds about 2.6 GB, so the macro's configuration runs two
# simulations at a time, to keep the whole run inside 24 GB beside the channel's testbenches.
CONFIGS = c4_core bias_dac buffer detector khaki_band_macro khaki_band

test: unit $(LAYOUT)
	rm -f build/signoff_status.txt
	for config in $(CONFIGS); do \
	    cores=; [ $$config = khaki_band_macro ] && cores="-j 2"; \
	    (signoff run $$cores signoff/$$config.toml > build/signoff_$$config.log 2>&1; \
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

# the macro places the four blocks from their GDS and writes its LEF in the same run
$(MACRO): $(GDS)
build/layout/khaki_band.lef: $(MACRO)

# every block and the macro drawn, each signed off on its own, and their pictures for the docs
layout: $(LAYOUT)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/khaki_band_macro.toml || exit 1
	for cell in $(BLOCKS) khaki_band; do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# extracted netlists of the blocks and the macro, and the capacitance that the macro's wires add
extracted: $(LAYOUT)
	for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done
	signoff extract signoff/khaki_band_macro.toml khaki_band
	tclsh scripts/wiring.tcl

# the behavioural model for loading by hand, compiled for any host
# The model testbench compiles its own copy in its run folder and never reads this one.
$(MODEL): model/khaki_band.va
	mkdir -p build/model
	openvaf --target_cpu generic model/khaki_band.va -o $@

# the model's parameters from block runs at CORNER, its f0 map and the fit of each code
# signoff supplies the corner's models and the extracted blocks. The records stay in build/model/CORNER and
# signoff's own run folder beside them, so the three corners can run at once.
model: $(MODEL) $(LAYOUT)
	test -n "$(CORNER)"
	rm -rf build/model/$(CORNER)
	MODEL_RECORDS=build/model/$(CORNER) signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)/run
	test -f build/model/$(CORNER)/f0_map.txt
	cat build/model/$(CORNER)/f0_map.txt

fit:
	tclsh fit/fit.tcl $(RANGE) $(CODE) $(SWEEP)

# from the last whole signoff runs, which must be of this tree, and the model at three corners
RECORDS = $(foreach corner,tt ss_cold ff_hot,build/model/$(corner)/f0_map.txt)

build/model/%/f0_map.txt: $(LAYOUT) $(wildcard model/*.va model/*.tcl model/*.sp.in ip/*.sp) fit/fit.tcl scripts/setting.tcl scripts/text.tcl
	$(MAKE) model CORNER=$*

# supply current against sample rate at tt, with the schematic core
rates:
	tclsh scripts/rates.tcl

build/rates/rates.txt: scripts/rates.tcl scripts/rates.sp.in scripts/setting.tcl scripts/text.tcl $(wildcard ip/*.sp) benches/adc_model.sp benches/fixture.sp
	$(MAKE) rates

datasheet: $(RECORDS) build/rates/rates.txt extracted
	tclsh scripts/datasheet.tcl
