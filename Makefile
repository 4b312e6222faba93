RANGE ?= L
CODE ?= 8
CONFIG = signoff/khaki_band.toml

.PHONY: typ corners test unit results layout fit model datasheet

typ:
	tclsh scripts/typ.tcl $(RANGE) $(CODE)

corners:
	signoff run $(CONFIG)

unit:
	tclsh tests/all.tcl

# signoff's own exit code stands: OPEN exits 0, FAIL and ERROR do not
test: unit
	signoff run $(CONFIG)

# the README's results table, from the last signoff run
results:
	tclsh scripts/results.tcl

layout fit model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
