# Run from the project root after layout/ota_core.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# Writes ota_core_pex.spice (flat, every capacitance) beside the layout.

if {[info exists env(LAYOUT_OUT)]} {
    set core_out $env(LAYOUT_OUT)
} else {
    set core_out build/layout
}
cd $core_out
units internal
snap internal
drc off
load ota_core

# Parasitics come from a flattened copy, because extraction through the
# hierarchy gave substrate capacitances as low as half the flat result.
flatten ota_core_flat
load ota_core_flat
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ota_core_pex.spice
puts "extracted ota_core_flat"
quit -noprompt
