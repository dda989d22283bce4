a deck with a cell that is neither the kit's nor its own
xa a b c mystery
.end
