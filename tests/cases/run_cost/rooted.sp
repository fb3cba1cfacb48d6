an include named from the project's root, as the frame decks write it
.include $ROOT/tests/cases/run_cost/leaf.spice
X1 A B VDD 0 leaf
.end
