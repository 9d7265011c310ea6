"""nitlay: SKY130 layout primitives and the current-to-frequency front end built from them."""
