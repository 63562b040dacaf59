crashbackups stop
drc off

if {[catch {
    # ROUTED GDS
    # python -m wellsized.block_energy sets both in the environment.
    set gds $::env(BLOCK_GDS)
    set top $::env(BLOCK_TOP)
    gds read $gds
    if {[cellname list exists $top] == 0} {
        error "no cell $top in $gds"
    }
    load $top
    select top cell
    expand

    # PORTS
    # The flow writes its pin names as text labels (69/5, 70/5, 72/5), which
    # Magic reads as plain labels, not ports. Every top-cell label is made a
    # port, so that the subcircuit carries the block's pins.
    port makeall

    # EXTRACTION
    extract do capacitance
    extract do coupling
    extract no resistance
    extract do aliases
    extract all

    # FLAT NETLIST
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $top.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACT FINISHED"
quit -noprompt
