# Our own extraction of the flat ring: capacitance only, parallel fingers
# merged into one device with m, so that the decks simulate one instance
# per schematic device with each finger's own width.
drc off
set build_dir [file normalize [expr {[info exists ::env(LAYOUT_BUILD)] ? $::env(LAYOUT_BUILD) : "build/layout"}]]
cd $build_dir/flat
load ring
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $build_dir/ring.spice
quit -noprompt
