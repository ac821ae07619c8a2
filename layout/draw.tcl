# Draws the listed leaves into build/layout (or CELLS_OUT): the generator,
# then every cell file, then one build per cell. CELLS limits the list.
source [file join [file dirname [info script]] generator.tcl]
foreach sizes_file {core.tcl discriminator.tcl ladder.tcl bias.tcl} {
    source [file join [file dirname [info script]] $sizes_file]
}

set outdir build/layout
if {[info exists env(CELLS_OUT)]} {set outdir $env(CELLS_OUT)}
file mkdir $outdir
set cells [array names sizes]
if {[info exists env(CELLS)]} {set cells $env(CELLS)}
foreach cell $cells {
    build $cell $outdir
}
quit -noprompt
