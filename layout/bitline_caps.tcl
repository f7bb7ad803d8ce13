# Wiring capacitance of the drawn slice, flattened, for the bitline pairs' report; run from build/layout
drc off
gds read hs_slice.gds
load hs_slice
select top cell
expand
flatten hs_slice_flat
load hs_slice_flat
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o hs_slice_caps.spice
quit -noprompt
