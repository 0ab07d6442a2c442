# xschem setup for motif-ram

# Start xschem with --preinit {set motif_kit KIT}. netlist.py also fills motif_table
# with the kit's device names and sizes, which the kit symbols read through kit_value.
set motif_xschem [file dirname [file normalize [info script]]]
if {![info exists motif_kit]} {
  puts stderr "xschemrc: motif_kit is not set; start xschem with --preinit {set motif_kit KIT}"
  set motif_kit none
}

# Kit symbols first, so role symbols resolve to the kit's device card
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $motif_xschem/$motif_kit
append XSCHEM_LIBRARY_PATH :$motif_xschem/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

# Kit table lookup for symbol format lines
proc kit_value {key} {
  global motif_table
  return $motif_table($key)
}

# Junction cards for kits whose models default to no junction: a diffusion of the
# given length beyond the gate on each side, or none for a capacitor, which has no diffusion of its own
proc junction_cards {width length} {
  if {$length eq "none"} { return "ad=0 as=0 pd=0 ps=0" }
  set area [format %.4g [expr {$width * $length}]]
  set perimeter [format %.4g [expr {2 * ($width + $length)}]]
  return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}
