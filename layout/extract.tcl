# MDAC core extraction

# Extract the flattened core with its coupling capacitance and no resistance. Run it in
# the folder of mdac_core.gds, as the Makefile does.
gds read mdac_core.gds
load mdac_core
select top cell
flatten mdac_core_flat
load mdac_core_flat

# write every finger as a device of its own, with every capacitance
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o mdac_core_flat.spice
quit -noprompt
