# Made-up limits file for flow/plain_medians.tcl
kind = "models"

[limits]
reference_plain_pct = 25
