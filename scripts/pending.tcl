# Listed misses of signoff/pending

namespace eval pending {}

# Return the keys of signoff/pending
proc pending::keys {path} {
    if {![file readable $path]} {
        error "pending: $path not found"
    }
    set channel [open $path]
    set keys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend keys [lindex [split [string trim $line]] 0]
    }
    close $channel
    return $keys
}

# Judge a case against the list: return pass, listed miss, or fail with a reason
# A case that passes while listed fails too, so that its row is removed.
proc pending::judge {path key passed} {
    set listed [expr {$key in [keys $path]}]
    if {$passed && !$listed} {
        return pass
    }
    if {!$passed && $listed} {
        return "listed miss"
    }
    if {$passed} {
        return "fail: $key is met now; remove its row from signoff/pending"
    }
    return "fail: $key missed and is not listed in signoff/pending"
}
