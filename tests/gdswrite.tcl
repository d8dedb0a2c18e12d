# gdswrite.tcl: the tests' own small GDSII writer (namespace gw), shared by
# tests/test_geom_extract.tcl and tests/test_geom_resistor.tcl for their synthetic layouts.
# Independent of the flow: it shares nothing with flow/gds.tcl (the reader under test).
#
#   gw::lib {name body ..}           a library (units 1 nm) of the structures name -> body
#   gw::box layer dt x1 y1 x2 y2     a rectangle (BOUNDARY), nm
#   gw::poly layer dt {x y ..}       a polygon (closed here)
#   gw::path layer dt width type {x y ..}
#   gw::text layer texttype x y s    a label
#   gw::sref name x y ?angle? ?mirror?   a reference (angle in degrees, mirror about x)
#   gw::aref name cols rows x y px py    an array reference
#   gw::write file data              writes the bytes (its folder made)
#   gw::real8 v, gw::rec rt dt payload, gw::str rt s, gw::i2 rt v.., gw::i4 rt v..
#                                    GDSII 8-byte real and records

namespace eval gw {}

proc gw::real8 {v} {
    if {$v == 0} { return [binary format W 0] }
    set sign 0
    if {$v < 0} { set sign 128; set v [expr {-$v}] }
    set e 0
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide(round($v * 72057594037927936.0))}]
    set b0 [expr {$sign | ($e + 64)}]
    set out [binary format c $b0]
    for {set i 6} {$i >= 0} {incr i -1} {
        append out [binary format c [expr {($m >> (8 * $i)) & 0xff}]]
    }
    return $out
}

# rec type datatype payload
proc gw::rec {rt dt payload} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $rt $dt]$payload
}
proc gw::str {rt s} {
    if {[string length $s] % 2} { append s "\x00" }
    return [rec $rt 6 $s]
}
proc gw::i2 {rt args} { return [rec $rt 2 [binary format S* $args]] }
proc gw::i4 {rt args} { return [rec $rt 3 [binary format I* $args]] }

proc gw::lib {cells} {
    set d {2026 12 16 0 0 0 2026 12 16 0 0 0}
    set o [i2 0 600][i2 1 {*}$d][str 2 TESTLIB][rec 3 5 [real8 1e-3][real8 1e-9]]
    foreach {name body} $cells {
        append o [i2 5 {*}$d][str 6 $name]$body[rec 7 0 {}]
    }
    append o [rec 4 0 {}]
    return $o
}
proc gw::box {layer dt x1 y1 x2 y2} {
    return [rec 8 0 {}][i2 13 $layer][i2 14 $dt][i4 16 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1][rec 17 0 {}]
}
proc gw::poly {layer dt pts} {
    lappend pts [lindex $pts 0] [lindex $pts 1]
    return [rec 8 0 {}][i2 13 $layer][i2 14 $dt][i4 16 {*}$pts][rec 17 0 {}]
}
proc gw::path {layer dt width pathtype pts} {
    return [rec 9 0 {}][i2 13 $layer][i2 14 $dt][i2 33 $pathtype][i4 15 $width][i4 16 {*}$pts][rec 17 0 {}]
}
proc gw::text {layer tt x y s} {
    return [rec 12 0 {}][i2 13 $layer][i2 22 $tt][i4 16 $x $y][str 25 $s][rec 17 0 {}]
}
# SREF with optional angle (degrees) and reflection
proc gw::sref {name x y {angle 0} {mirror 0}} {
    set o [rec 10 0 {}][str 18 $name]
    if {$angle != 0 || $mirror} {
        append o [rec 26 1 [binary format Su [expr {$mirror ? 0x8000 : 0}]]]
        if {$angle != 0} { append o [rec 28 5 [real8 $angle]] }
    }
    append o [i4 16 $x $y][rec 17 0 {}]
    return $o
}
proc gw::aref {name cols rows x y px py} {
    return [rec 11 0 {}][str 18 $name][i2 19 $cols $rows][i4 16 $x $y [expr {$x + $cols * $px}] $y $x [expr {$y + $rows * $py}]][rec 17 0 {}]
}
proc gw::write {file data} {
    file mkdir [file dirname $file]
    set fh [open $file wb]; puts -nonewline $fh $data; close $fh
    return $file
}
