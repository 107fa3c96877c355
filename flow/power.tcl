# ==============================================================================
# power.tcl    Routed logic power from a locked-loop activity dump
# ==============================================================================

# Corners and Liberty
# The flow's own copies of the kit's Liberty, at the flow's two corners and tt
set libraries {
    slow  sg13g2_stdcell_slow_1p08V_125C.lib
    fast  sg13g2_stdcell_fast_1p32V_m40C.lib
    tt    sg13g2_stdcell_typ_1p20V_25C.lib
}
define_corners {*}[dict keys $libraries]
dict for {corner file} $libraries {
    read_liberty -corner $corner $::env(PLATFORM_DIR)/lib/$file
}

# Routed design
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Activity
# Pins on the clock network keep the activity of their SDC clock (ref_clk at
# 125 MHz, tap at 250 MHz), and OpenSTA warns when the dump's clock differs
# from it, which benches/flow.py treats as a failure. Every other pin takes
# its toggles from the dump. The dump comes from a zero-delay simulation, so
# glitch power is not counted.
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)

# Antenna diodes
# The flow's netlist leaves out physical-only cells, so the dump holds no
# antenna diode pin. Each diode takes the dump's activity of a pin on its net.
set diodes 0
foreach pin [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sg13g2_antenna*"]] {
    set source ""
    foreach other [get_pins -of_objects [get_nets -of_objects $pin]] {
        if {[lindex [get_property $other activity] 2] eq "vcd"} {
            set source $other
            break
        }
    }
    if {$source eq ""} {
        error "no pin on the net of [get_full_name $pin] has the dump's activity"
    }
    lassign [get_property $source activity] density duty
    set_power_activity -pins $pin -density [expr {$density * 1e-9}] -duty $duty
    set copied [lindex [get_property $pin activity] 0]
    if {abs($copied - $density) > 1e-6 * $density} {
        error "[get_full_name $pin] took $copied transitions/s against $density"
    }
    incr diodes
}

set report $::env(POWER_REPORT)
set handle [open $report w]
puts $handle "activity annotation"
close $handle
report_activity_annotation >> $report
set handle [open $report a]
puts $handle [format "antenna     %5d" $diodes]
close $handle

# Power by corner
dict for {corner file} $libraries {
    set handle [open $report a]
    puts $handle "power $corner"
    close $handle
    report_power -scene $corner -digits 6 >> $report
}

# Register outputs
# A register counts as annotated when every output pin has the dump's
# activity, and as toggled when any of them moved in the window.
set registers 0
set annotated 0
set toggled 0
foreach cell [all_registers -cells] {
    set origins {}
    set moved 0
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        lassign [get_property $pin activity] density duty origin
        lappend origins $origin
        if {$density > 0} {
            set moved 1
        }
    }
    incr registers
    if {[llength $origins] > 0 && [lsort -unique $origins] eq "vcd"} {
        incr annotated
    }
    incr toggled $moved
}

set handle [open $report a]
puts $handle "registers $registers annotated $annotated toggled $toggled"
close $handle
