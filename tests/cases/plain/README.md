# Plain library cases

Made-up test inputs for `flow/plain_medians.tcl`, laid out as signoff's
`models/reference.CORNER.csv` (cell, arc, timing_type, table, index, own_ps,
kit_ps). No value is taken from a kit or from a run. Every kit value is 100 ps,
so each error in percent is the own value less 100.

| File | Contents |
|---|---|
| `two_cells.csv` | case_a at 40, 10 and 25.01% (median 25.01%, just past the bound), case_b at 24.99, 50 and 5% (median 24.99%, just under it), each with a constraint row of a large error that must not count |
| `two_cells_reversed.csv` | the same rows with case_b first |
| `at_bound.csv` | case_b as above and case_a at exactly 25% |
| `no_case_a.csv` | case_b only |
| `constraints_only.csv` | case_b, and case_a with a constraint row only |
| `short_line.csv`, `garbled_number.csv`, `no_own_column.csv`, `unknown_table.csv`, `zero_kit.csv`, `empty.csv` | inputs that cannot be read |
| `other_cell.csv` | a row of case_c, a cell that is not judged |
| `limits.toml`, `no_bound.toml` | limits files with and without `reference_plain_pct` |
