[[cell]]
name = "lna_feedback"
layout = "build/layout/lna_feedback.gds"
parasitics = "rc"

[[bench]]
name = "sparam"
deck = "build/benches/sparam.spice"
