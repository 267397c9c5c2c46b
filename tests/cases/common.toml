kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test circuits for the project's benches, no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 0.6}

[spice]
options = "method=gear reltol=1e-4 trtol=1"

[[bench]]
name = "quiescent"
deck = "benches/quiescent.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "loadstep"
deck = "benches/loadstep.sp"

[[bench]]
name = "dcreg"
deck = "benches/dcreg.sp"

[[bench]]
name = "psr"
deck = "benches/psr.sp"

[[bench]]
name = "accuracy"
deck = "benches/accuracy.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "restart"
deck = "benches/restart.sp"

[[bench]]
name = "ion"
deck = "benches/ion.sp"
