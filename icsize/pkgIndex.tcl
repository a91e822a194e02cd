# icsize package index
package ifneeded icsize 0.1 [list source [file join $dir icsize.tcl]]
