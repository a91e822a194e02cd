# Numbers with SI prefixes

namespace eval icsize {
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
}

# Return the value of a number such as 100u, 0.5u or 1.2; fail on anything else
proc icsize::number {text} {
    variable prefixes
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|meg)$} $text -> mantissa prefix]} {
        error "'$text' is not a number"
    }
    set prefix [string tolower $prefix]
    return [expr {$mantissa * [dict get $prefixes $prefix]}]
}

# Physical constants
namespace eval icsize {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Return the thermal voltage at a temperature in degrees C
proc icsize::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}
