[[cell]]
name = "lna_feedback"
layout = "build/layout/lna_feedback.gds"
parasitics = "rcc"
