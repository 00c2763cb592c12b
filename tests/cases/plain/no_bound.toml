# Made-up limits file without the plain bound
kind = "models"

[limits]
reference_extracted_pct = 10
