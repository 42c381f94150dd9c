# ---------------------------------------------------------------------------------------------------------------
# drc.tcl                               Magic batch DRC of cells in one GDS
# ---------------------------------------------------------------------------------------------------------------

# Fields in at-signs are filled in by woks.drc. Magic reads this with standard input from /dev/null, and the body
# runs inside catch, because a Tcl error would otherwise leave Magic waiting at its prompt.

crashbackups stop
if {[catch {
    drc off
    gds read {@GDS@}

    # full rules, checked
    drc style @STYLE@
    set style [drc list style]
    puts "STYLE $style"
    if {$style ne "@STYLE@"} { error "DRC style is $style, not @STYLE@" }
    drc euclidean on
    puts "SCALE [cif scale out]"

    foreach cell {@CELLS@} {
        if {[cellname list exists $cell] eq 0} { error "cell $cell was not read" }
        load $cell
        select top cell
        expand

        # drc listall returns only the markers inside the box, and some lie past the outermost shapes
        box grow center 10um
        drc check
        drc catchup

        puts "CELL $cell"
        puts "TOTAL=[drc list count total]"
        foreach e [drc listall why] { puts $e }
        puts "END $cell"
    }
} problem]} {
    puts "Error: $problem"
} else {
    puts "@CLOSING@"
}
quit -noprompt
