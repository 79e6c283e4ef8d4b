[library]
cells = ["core"]
schematic = "tests/cases/budget_cells.sp"

[[bench]]
name = "ac"
deck = "tests/cases/budget_macro_ac.sp"
