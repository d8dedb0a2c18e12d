# agree_lib.tcl: what the agreement checks share (sourced by tests/agree_dc.tcl and
# tests/agree_rout_mc.tcl): figure and detail access with a named error, the same
# read-back condition of two where-dicts.
namespace eval agree {}

proc agree::fig {res name} {
    if {![dict exists $res figures $name]} { error "no figure $name in the [dict get $res step] result" }
    return [dict get $res figures $name]
}

proc agree::detail {res name} {
    if {![dict exists $res detail $name]} { error "no detail $name in the [dict get $res step] result" }
    return [dict get $res detail $name]
}

# Same read-back condition: corner equal, temperature within 0.05 C, supply within 1 mV
# (read-back values are rounded to 0.01 C and 0.1 mV).
proc agree::samecond {wa wb} {
    foreach k {corner temp vdd} {
        if {![dict exists $wa $k] || ![dict exists $wb $k]} { return 0 }
    }
    return [expr {[dict get $wa corner] eq [dict get $wb corner] \
        && [string is double -strict [dict get $wa temp]] && [string is double -strict [dict get $wb temp]] \
        && abs([dict get $wa temp] - [dict get $wb temp]) < 0.05 \
        && abs([dict get $wa vdd] - [dict get $wb vdd]) < 1e-3}]
}
