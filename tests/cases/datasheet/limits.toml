# a small limits file for the datasheet script's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15 }

[[spec]]
name = "ring_high"
figure = "ring.fmax_ghz"
min = 3.9
unit = "GHz"
about = "Ring reaches up to 3.9 GHz (transistors)"

[[spec]]
name = "lock_time"
figure = "model.lock_ns"
max = 600
unit = "ns"
about = "Lock after any retarget with preset (model)"

[[spec]]
name = "jitter"
figure = "noise.rj_ps"
max = 5
unit = "ps"
corners = ["tt"]
reason = "the specification sets this row at the typical corner"
about = "Integrated random jitter (estimate from the noise budget)"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]
reason = "no transistor corner bears on the logic's reset test"
about = "Outputs of the logic that are unknown after reset, in Icarus"

[[spec]]
name = "lock_time_stretch"
figure = "model.lock_ns"
max = 300
unit = "ns"
stretch = true
about = "Stretch: lock within 0.3 us (model)"
