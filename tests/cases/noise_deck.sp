* noise contributors case: the deck
.include noise_cells.spice
xamp in out 0 amp
xcore out mid 0 core
rload out 0 1k
.end
