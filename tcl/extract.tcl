# Cell extraction

# Magic ends a script that fails with status 0, so every step runs under catch and a failure exits 1.
if {[catch {
    set cell $env(EXTRACT_CELL)
    set mag $env(EXTRACT_MAG)
    set out $env(EXTRACT_OUT)

    # load the layout
    if {![file exists $mag]} {
        error "layout $mag not found"
    }
    # check the window's root cell, which extract all extracts; under load Magic
    # answers cellname list self with an empty name
    load $mag
    if {[cellname list window] ne $cell} {
        error "layout $mag holds [cellname list window], not $cell"
    }

    # extract capacitance, no resistance
    extract path $out
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no adjust
    extract all

    # write flat SPICE
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice extresist off
    ext2spice -p $out -o [file join $out $cell.spice] $cell
} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
