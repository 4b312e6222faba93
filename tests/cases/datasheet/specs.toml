include = "x"

[[bench]]
name = "model"
command = "tclsh model/generate.tcl"

[[spec]]
name = "startup"
figure = "powerup.settle_ms"
max = 100
about = "vref within 1 mV"

[[spec]]
name = "model_agreement"
figure = "model.f0_error_pct"
about = "model against transistors"

[[fault]]
patch = "tests/faults/x.patch"
