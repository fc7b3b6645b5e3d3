# ------------------------------------------------------------------------------
# output.tcl     all-or-nothing writing of generated files
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide ocodacsizer::output 1.0

namespace eval ::ocodacsizer::output {
    namespace export stage commit discard writeText
}

# A stage folder sits beside the output folder, so the final rename never
# crosses file systems.
proc ::ocodacsizer::output::stage {outDir} {
    file mkdir [file dirname [file normalize $outDir]]
    set stageDir [file normalize "$outDir.stage[pid]"]
    file delete -force $stageDir
    file mkdir $stageDir
    return $stageDir
}

proc ::ocodacsizer::output::writeText {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Moves the named files and folders from the stage folder into the output
# folder, then removes the stage folder.
proc ::ocodacsizer::output::commit {stageDir outDir names} {
    foreach name $names {
        if {![file exists [file join $stageDir $name]]} {
            error "stage lacks $name"
        }
    }
    file mkdir $outDir
    foreach name $names {
        set target [file join $outDir $name]
        if {[file isdirectory $target]} {
            file delete -force $target
        }
        file rename -force [file join $stageDir $name] $target
    }
    file delete -force $stageDir
}

proc ::ocodacsizer::output::discard {stageDir} {
    file delete -force $stageDir
}
