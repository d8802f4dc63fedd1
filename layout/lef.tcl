# LEF view of the OTA (architecture 5.8): Magic's lef write of build/ota/ota.mag, which
# layout/ota.py writes with the GDS; its labels are ports in the subcircuit's order, so each
# port becomes a PIN and the other metal an obstruction. Writes build/lef/ota.lef.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
if {[catch {
    if {![file exists build/ota/ota.mag]} {
        error "no build/ota/ota.mag: run make layout first"
    }
    cd build/ota
    load ota
    lef write ../lef/ota.lef
    cd ../..
    if {![file exists build/lef/ota.lef]} {
        error "lef write left no build/lef/ota.lef"
    }
} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
quit -noprompt
