# ngspice runs for the project's own checks

source [file join [file dirname [file dirname [file normalize [info script]]]] icsize corners.tcl]

namespace eval spice {
    variable kit ihp-sg13g2
}

# Return a deck that includes the models of one corner and the given files
proc spice::deck {title corner includes body} {
    lassign [corners::get $corner] process vdd temp
    set lines [list "* $title" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vdd"]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines $body ".end"
    return [join $lines \n]
}

# Run one deck in its own folder and return the log; fail on any error
proc spice::run {folder name text} {
    variable kit
    if {[auto_execok ngspice] eq ""} {
        error "spice: ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "spice: $spiceinit not found"
    }
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set ::env(PDK) $kit
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.out} message]
    cd $here
    set channel [open [file join $folder $name.out]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "spice: ngspice failed on [file join $folder $name.sp]: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|failed!} $line]} {
            error "spice: [file join $folder $name.sp]: $line"
        }
    }
    return $log
}
