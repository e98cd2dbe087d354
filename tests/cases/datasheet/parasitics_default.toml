[[cell]]
name = "lna_feedback"
layout = "build/layout/lna_feedback.gds"

[[bench]]
name = "sparam"
deck = "build/benches/sparam.spice"
