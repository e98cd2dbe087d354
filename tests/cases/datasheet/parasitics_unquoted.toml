[[cell]]
name = "lna_feedback"
parasitics = rc
