# ==============================================================================
# magic_batch.tcl          runs one layout script, fails on error
# ==============================================================================

# Magic stops a sourced script at a Tcl error and still exits 0 at the end of
# its input, so the layout script is sourced under catch and any error ends
# Magic with a non-zero status.
if {![info exists ::env(RUSQUAD_SCRIPT)]} {
    puts stderr "magic_batch: RUSQUAD_SCRIPT names no layout script"
    exit 2
}
if {[catch {source $::env(RUSQUAD_SCRIPT)} message]} {
    puts stderr "layout: $::env(RUSQUAD_SCRIPT): $message"
    exit 1
}
quit -noprompt
