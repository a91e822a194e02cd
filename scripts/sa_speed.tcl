# Sense amplifier speed study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sa_offset.tcl]

namespace eval sa_speed {
    # Limits of the attempts: finger width and the pair's summed W L
    variable finger_limit 5e-6
    variable area_limit 6e-12

    # Devices of each form: instance, drain, gate, source, bulk and sheet row
    variable strongarm {
        MT TAIL SAE VSS VSS MT
        M1 FP INP TAIL VSS M1
        M2 FN INN TAIL VSS M1
        M3 OP ON FP VSS M3
        M4 ON OP FN VSS M3
        M5 OP ON VDD VDD M5
        M6 ON OP VDD VDD M5
        M7 OP SAE VDD VDD M7
        M8 ON SAE VDD VDD M7
        M9 FP SAE VDD VDD M9
        M10 FN SAE VDD VDD M9
        MA1 DOUT DOUTB NA VSS MN
        MA2 NA OP VSS VSS MN
        MB1 DOUTB DOUT NB VSS MN
        MB2 NB ON VSS VSS MN
        MA3 DOUT OP VDD VDD MP
        MA4 DOUT DOUTB VDD VDD MP
        MB3 DOUTB ON VDD VDD MP
        MB4 DOUTB DOUT VDD VDD MP
    }

    # ON rises when INP is above INN in both double-tail forms, so that ON
    # above OP means the same decision as in the StrongARM
    variable nor_latch {
        MQA1 XA OP VDD VDD MQP
        MQA2 DOUT DOUTB XA VDD MQP
        MQA3 DOUT OP VSS VSS MQN
        MQA4 DOUT DOUTB VSS VSS MQN
        MQB1 XB ON VDD VDD MQP
        MQB2 DOUTB DOUT XB VDD MQP
        MQB3 DOUTB ON VSS VSS MQN
        MQB4 DOUTB DOUT VSS VSS MQN
    }
    # Input stage of both double-tail forms, with SAE inverted for the latch
    variable input_stage {
        MT TAIL SAE VSS VSS MT
        M1 DP INP TAIL VSS M1
        M2 DN INN TAIL VSS M1
        MR1 DP SAE VDD VDD MR
        MR2 DN SAE VDD VDD MR
        MIP SAEB SAE VDD VDD MIP
        MIN SAEB SAE VSS VSS MIN
    }
    variable double_tail [concat $input_stage {
        MU LT SAEB VDD VDD MU
        MS1 ON DP VSS VSS MS
        MS2 OP DN VSS VSS MS
        ML1 ON OP VSS VSS ML
        ML2 OP ON VSS VSS ML
        MK1 ON OP LT VDD MK
        MK2 OP ON LT VDD MK
    } $nor_latch]
    variable pmos_latch [concat $input_stage {
        MX1 LA DP VDD VDD MX
        MX2 LB DN VDD VDD MX
        MK1 ON OP LA VDD MK
        MK2 OP ON LB VDD MK
        ML1 ON OP VSS VSS ML
        ML2 OP ON VSS VSS ML
        MS1 ON SAEB VSS VSS MS
        MS2 OP SAEB VSS VSS MS
    } $nor_latch]

    # Attempts: label, sheet and form
    variable attempts {
        a "StrongARM, strong tail" sa_speed_strongarm strongarm
        b "double-tail latch" sa_speed_double_tail double_tail
        c "double tail, pMOS-input latch" sa_speed_pmos_latch pmos_latch
    }
}

# Fail on a device whose fingers are wider than the limit
proc sa_speed::check_finger {sheet device width fingers} {
    variable finger_limit
    if {$width / $fingers > $finger_limit * (1 + 1e-9)} {
        error "sa_speed: $device of $sheet has fingers of [format %.2f [expr {$width / $fingers * 1e6}]] um"
    }
}

# Fail on a pair whose summed W L is above the limit
proc sa_speed::check_area {sheet area} {
    variable area_limit
    if {$area > $area_limit * (1 + 1e-9)} {
        error "sa_speed: the pair of $sheet has [format %.2f [expr {$area * 1e12}]] um2, above 6 um2"
    }
}

# Return the netlist of a form from a sheet evaluated at tt
proc sa_speed::netlist {root sheet form} {
    set record [file join $root tech sg13g2_lv_tt.tcl]
    set result [icsize::evaluate_sheet [icsize::read_sheet $sheet $record]]
    set params [icsize::params $result]
    set name [file tail $sheet]
    set lines [list "* Sense amplifier study, $name" \
                   "* Written by scripts/sa_speed.tcl from $name at tt." \
                   ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS"]
    set area 0
    foreach {device drain gate source bulk row} [set [namespace current]::$form] {
        if {![dict exists $params $row]} {
            error "sa_speed: sheet $name has no row $row"
        }
        set shape [dict get $params $row]
        set width [dict get $shape W]
        set length [dict get $shape L]
        set fingers [dict get $shape fingers]
        check_finger $name $device $width $fingers
        if {$gate in {INP INN}} {
            set area [expr {$area + $width * $length}]
        }
        lappend lines [format "X%s %s %s %s %s sg13_lv_%s w=%.2fu l=%gu ng=%d" $device $drain $gate $source $bulk \
                           [dict get $shape type] [expr {$width * 1e6}] [expr {$length * 1e6}] $fingers]
    }
    check_area $name $area
    lappend lines ".ends sense_amp"
    return [list [join $lines \n] [expr {$area * 1e12}]]
}

# Return the deck of the resolution bench on a netlist at a corner
proc sa_speed::resolve_deck {root netlist corner} {
    lassign [corners::get $corner] process vdd temp
    return [join [list "* sense_amp resolution at $corner" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
                      ".param vdd=$vdd" ".include [file normalize $netlist]" \
                      [spice::bench_body [file join $root benches sa_resolve.sp]] ".end"] \n]
}

# Return {resolve_ps sae_to_dout_ps} of a netlist at a corner
proc sa_speed::resolution {root netlist corner tag} {
    set log [icsize::ngspice [file join $root build sa_speed $tag $corner] resolve [resolve_deck $root $netlist $corner]]
    return [list [figures::log_figure $log resolve_ps] [figures::log_figure $log sae_to_dout_ps]]
}

# Probe of the signed-off schematic: where its time goes at ss_hot
# An ammeter in series with the tail reads its current; copy A of the
# resolution bench, INP above INN by 60 mV, is the case timed.
proc sa_speed::probe {root} {
    set channel [open [file join $root cells sense_amp.spice]]
    set text [read $channel]
    close $channel
    if {![regsub {\nXMT TAIL } $text "\nVtail TAIL TAILX 0\nXMT TAILX " text]} {
        error "sa_speed: no tail XMT in cells/sense_amp.spice"
    }
    set netlist [file join $root build sa_speed probe sense_amp_probe.spice]
    file mkdir [file dirname $netlist]
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    lassign [corners::get ss_hot] process vdd temp
    set body [join {
        ".csparam supply={vdd}"
        "Vdd vdd 0 {vdd}"
        "Vsae sae 0 pulse(0 {vdd} 100p 20p 20p 20n 40n)"
        "Vinp inp 0 {vdd}"
        "Vinn inn 0 {vdd-0.06}"
        "Xa inp inn sae dout doutb vdd 0 sense_amp"
        "Cdout dout 0 2f"
        "Cdoutb doutb 0 2f"
        ".ic v(dout)=0 v(doutb)={vdd}"
        ".control"
        "set num_threads=1"
        "tran 2p 6n"
        "let split = v(xa.on) - v(xa.op)"
        "let half = supply / 2"
        "let start_level = supply - 0.02"
        "let vtp_level = supply - 0.4"
        "meas tran t_sae when v(sae)=half rise=1"
        "meas tran t_op_start when v(xa.op)=start_level fall=1"
        "meas tran fp_at_start find v(xa.fp) at=t_op_start"
        "meas tran t_op_vtp when v(xa.op)=vtp_level fall=1"
        "meas tran fp_at_vtp find v(xa.fp) at=t_op_vtp"
        "meas tran split_at_vtp find split at=t_op_vtp"
        "meas tran t_decide when split=half rise=1"
        "meas tran t_dout when v(dout)=half rise=1"
        "meas tran tail_current avg i(v.xa.vtail) from=t_sae to=t_decide"
        "let discharge_ps = (t_op_start - t_sae) * 1e12"
        "let common_ps = (t_op_vtp - t_op_start) * 1e12"
        "let regenerate_ps = (t_decide - t_op_vtp) * 1e12"
        "let sr_latch_ps = (t_dout - t_decide) * 1e12"
        "let tail_ua = tail_current * 1e6"
        "let fp_start_mv = fp_at_start * 1000"
        "let fp_vtp_mv = fp_at_vtp * 1000"
        "let split_vtp_mv = split_at_vtp * 1000"
        "echo \"discharge_ps = \$&discharge_ps\""
        "echo \"common_ps = \$&common_ps\""
        "echo \"regenerate_ps = \$&regenerate_ps\""
        "echo \"sr_latch_ps = \$&sr_latch_ps\""
        "echo \"tail_ua = \$&tail_ua\""
        "echo \"fp_start_mv = \$&fp_start_mv\""
        "echo \"fp_vtp_mv = \$&fp_vtp_mv\""
        "echo \"split_vtp_mv = \$&split_vtp_mv\""
        ".endc"
    } \n]
    set deck [join [list "* sense_amp probe at ss_hot" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
                        ".param vdd=$vdd" ".include [file normalize $netlist]" $body ".end"] \n]
    set log [icsize::ngspice [file join $root build sa_speed probe ss_hot] probe $deck]
    set figures {}
    foreach name {discharge_ps common_ps regenerate_ps sr_latch_ps tail_ua fp_start_mv fp_vtp_mv split_vtp_mv} {
        lappend figures $name [figures::log_figure $log $name]
    }
    return $figures
}

# Return {sigma_mV mean_mV} of 16 offset samples of a netlist at a corner
proc sa_speed::offset {root corner netlist tag} {
    set samples [sa_offset::samples $root $corner $netlist [lrange $sa_offset::seeds 0 15] speed_$tag]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    return [list [expr {1000 * [sa_offset::sigma_of $samples]}] [expr {1000 * $mean}]]
}

proc sa_speed::run {root} {
    variable attempts
    set started [clock milliseconds]

    # Time the phases of the signed-off schematic
    puts "sa_speed: probe of cells/sense_amp.spice at ss_hot, copy A of the resolution bench"
    foreach {name value} [probe $root] {
        puts [format "sa_speed:   %-16s %10.1f" $name $value]
    }

    # Run each attempt and the signed-off schematic
    set rows [list signed-off "this design" [file join $root cells sense_amp.spice] 5.68]
    foreach {tag label sheet form} $attempts {
        lassign [netlist $root [file join $root sheets $sheet.tcl] $form] text area
        set path [file join $root build sa_speed $tag.spice]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $text
        close $channel
        puts "sa_speed: attempt $tag, $label, wrote $path"
        lappend rows $tag $label $path $area
    }
    puts [format "sa_speed: %-32s %6s %14s %14s %10s %10s" attempt "um2" "tt mV" "fs_hot mV" "ss_hot ps" "to DOUT ps"]
    foreach {tag label path area} $rows {
        lassign [offset $root tt $path $tag] sigma_tt mean_tt
        lassign [offset $root fs_hot $path $tag] sigma_fs mean_fs
        lassign [resolution $root $path ss_hot $tag] resolve dout
        puts [format "sa_speed: %-32s %6.2f %6.2f %+6.2f %6.2f %+6.2f %10.0f %10.0f" "$tag $label" $area \
                  $sigma_tt $mean_tt $sigma_fs $mean_fs $resolve $dout]
    }
    puts "sa_speed: sigma and mean of 16 samples, seeds 201 to 216; resolution and SAE to DOUT for 60 mV"
    puts [format "sa_speed: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sa_speed::run $root} message]} {
        puts stderr "sa_speed: $message"
        exit 1
    }
}
