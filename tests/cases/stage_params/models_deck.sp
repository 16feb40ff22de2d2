* Test deck with its own models
.lib /somewhere/sky130.lib.spice tt
.end
