# LEF view of a block (architecture 5.8): Magic's lef write of build/NAME/NAME.mag, which
# layout/NAME.py writes with the GDS; its labels are ports in the subcircuit's order, so each
# port becomes a PIN and the other metal an obstruction. Writes build/lef/NAME.lef, NAME from
# the environment's BLOCK. Run from the project root:
#   BLOCK=ota magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl
if {[catch {
    if {![info exists ::env(BLOCK)] || $::env(BLOCK) eq ""} {
        error "no BLOCK in the environment: the block whose LEF to write"
    }
    set cell $::env(BLOCK)
    if {![file exists build/$cell/$cell.mag]} {
        error "no build/$cell/$cell.mag: run make layout first"
    }
    cd build/$cell
    load $cell
    lef write ../lef/$cell.lef
    cd ../..
    if {![file exists build/lef/$cell.lef]} {
        error "lef write left no build/lef/$cell.lef"
    }
} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
quit -noprompt
