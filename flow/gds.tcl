# gds.tcl: a small pure-Tcl GDSII stream reader (tclsh 8.6, no packages).
#
#   source [file join $root flow gds.tcl]
#   set lib [gds::read file.gds]           ;# parse every structure
#   set top [gds::topcell $lib ?name?]     ;# the one unreferenced cell, or check name
#   set flat [gds::flatten $lib $top]      ;# flattened geometry of the top cell
#
# gds::read returns a dict:
#   file   the file name
#   dbu_uu user units (um) per database unit      dbu_m  metres per database unit
#   cells  dict name -> {elements {...}}  (element dicts as parsed, coordinates in dbu)
# gds::flatten returns a dict:
#   rects   dict "layer/datatype" -> list of {x1 y1 x2 y2} (dbu, x1<x2, y1<y2); manhattan
#           polygons, boxes and paths are decomposed into rectangles (they may abut, and
#           shapes of one layer may overlap one another; use gds::union for a disjoint set)
#   offgrid dict "layer/datatype" -> list of bounding boxes of shapes that are not
#           manhattan (45-degree or any-angle polygons and paths, round-ended paths);
#           callers decide how conservative to be with them
#   texts   list of {layer texttype string x y}
#   top     the flattened cell's name
#
# Transforms: reflection about x (STRANS bit 15), rotation by multiples of 90 degrees,
# magnification 1; anything else is an error. Absolute magnification/angle flags are
# rejected. Errors on a malformed stream name the file and the byte offset of the record.

namespace eval gds {
    # record type -> name (only the ones the parser branches on or skips knowingly)
    variable rname
    array set rname {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
        16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE 21 NODE 22 TEXTTYPE
        23 PRESENTATION 25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS
        33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 42 NODETYPE 43 PROPATTR
        44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN 55 LIBSECUR
        54 FORMAT 56 MASK 57 ENDMASKS
    }
}

# GDSII 8-byte excess-64 base-16 real from 8 raw bytes.
proc gds::real8 {bytes} {
    binary scan $bytes cu1cu7 b0 rest
    set sign [expr {$b0 & 0x80 ? -1.0 : 1.0}]
    set exp [expr {($b0 & 0x7f) - 64}]
    set mant 0
    foreach b $rest { set mant [expr {$mant * 256 + $b}] }
    return [expr {$sign * $mant / 72057594037927936.0 * pow(16.0, $exp)}]
}

proc gds::fail {file off msg} {
    error "$file: byte offset $off: $msg" {} [list GDS $file $off]
}

# Parse the whole stream. Returns the library dict described above.
proc gds::read {file} {
    variable rname
    if {![file exists $file]} { error "$file: no such GDS file" {} [list GDS $file -1] }
    set fh [open $file rb]
    set data [::read $fh]
    close $fh
    set n [string length $data]
    if {$n < 4} { fail $file 0 "not a GDSII stream (only $n bytes)" }

    set lib [dict create file $file dbu_uu 0.001 dbu_m 1e-9 cells {}]
    set cells {}
    set cell ""
    set el {}
    set off 0
    set first 1
    set ended 0
    while {$off < $n} {
        if {$off + 4 > $n} { fail $file $off "truncated record header" }
        binary scan $data @${off}Sucucu len rt dt
        if {$len == 0} {
            # some writers pad the file with zero bytes after ENDLIB
            if {$ended} break
            fail $file $off "record of length 0"
        }
        if {$len < 4 || ($len & 1)} { fail $file $off "bad record length $len" }
        if {$off + $len > $n} {
            fail $file $off "record of length $len runs past the end of the file ($n bytes)"
        }
        set body [string range $data [expr {$off + 4}] [expr {$off + $len - 1}]]
        set blen [expr {$len - 4}]
        set name [expr {[info exists rname($rt)] ? $rname($rt) : "type$rt"}]
        if {$first} {
            if {$rt != 0} { fail $file $off "not a GDSII stream (first record is $name, not HEADER)" }
            set first 0
        }
        if {$ended} { fail $file $off "record $name after ENDLIB" }
        switch -- $rt {
            0 - 1 - 2 - 31 - 32 - 34 - 35 - 55 - 54 - 56 - 57 {}
            3 {
                if {$blen != 16} { fail $file $off "UNITS record of $blen bytes, want 16" }
                set uu [real8 [string range $body 0 7]]
                set mm [real8 [string range $body 8 15]]
                if {$uu <= 0 || $mm <= 0} { fail $file $off "UNITS not positive: $uu $mm" }
                # user unit is taken to be the micron: metres per dbu / 1e-6
                dict set lib dbu_m $mm
                dict set lib dbu_uu [expr {$mm / 1e-6}]
            }
            4 { set ended 1 }
            5 {
                if {$cell ne ""} { fail $file $off "BGNSTR inside structure $cell" }
                set cell "\x00pending"
                set elems {}
            }
            6 {
                if {$cell ne "\x00pending"} { fail $file $off "STRNAME outside BGNSTR" }
                set cell [string trimright $body "\x00"]
                if {[dict exists $cells $cell]} { fail $file $off "structure $cell defined twice" }
                set cstart $off
            }
            7 {
                if {$cell eq "" || $cell eq "\x00pending"} { fail $file $off "ENDSTR without structure" }
                if {[dict size $el]} { fail $file $off "ENDSTR inside an element" }
                dict set cells $cell $elems
                set cell ""
            }
            8 - 9 - 10 - 11 - 12 - 45 - 20 {
                if {$cell eq "" || $cell eq "\x00pending"} { fail $file $off "$name outside a structure" }
                if {[dict size $el]} { fail $file $off "$name inside another element" }
                set el [dict create kind $name off $off layer 0 datatype 0 strans 0 mag 1.0 \
                    angle 0.0 width 0 pathtype 0 bgnextn 0 endextn 0 xy {}]
            }
            13 - 14 - 22 - 46 - 42 {
                if {![dict size $el]} { fail $file $off "$name outside an element" }
                if {$blen < 2} { fail $file $off "$name without value" }
                binary scan $body S v
                set key [dict get {13 layer 14 datatype 22 datatype 46 datatype 42 datatype} $rt]
                dict set el $key [expr {$v & 0xffff}]
            }
            15 - 48 - 49 {
                if {![dict size $el]} { fail $file $off "$name outside an element" }
                if {$blen != 4} { fail $file $off "$name of $blen bytes, want 4" }
                binary scan $body I v
                dict set el [dict get {15 width 48 bgnextn 49 endextn} $rt] $v
            }
            33 {
                if {![dict size $el]} { fail $file $off "PATHTYPE outside an element" }
                binary scan $body S v
                dict set el pathtype $v
            }
            16 {
                if {![dict size $el]} { fail $file $off "XY outside an element" }
                if {$blen % 8} { fail $file $off "XY of $blen bytes is not a list of points" }
                binary scan $body I* v
                dict set el xy $v
            }
            18 {
                if {![dict size $el]} { fail $file $off "SNAME outside an element" }
                dict set el sname [string trimright $body "\x00"]
            }
            19 {
                if {![dict size $el]} { fail $file $off "COLROW outside an element" }
                if {$blen != 4} { fail $file $off "COLROW of $blen bytes, want 4" }
                binary scan $body SS c r
                dict set el cols $c
                dict set el rows $r
            }
            25 {
                if {![dict size $el]} { fail $file $off "STRING outside an element" }
                dict set el string [string trimright $body "\x00"]
            }
            26 {
                if {![dict size $el]} { fail $file $off "STRANS outside an element" }
                binary scan $body Su v
                dict set el strans $v
            }
            27 {
                if {![dict size $el]} { fail $file $off "MAG outside an element" }
                if {$blen != 8} { fail $file $off "MAG of $blen bytes, want 8" }
                dict set el mag [real8 $body]
            }
            28 {
                if {![dict size $el]} { fail $file $off "ANGLE outside an element" }
                if {$blen != 8} { fail $file $off "ANGLE of $blen bytes, want 8" }
                dict set el angle [real8 $body]
            }
            17 {
                if {![dict size $el]} { fail $file $off "ENDEL outside an element" }
                check_element $file $el
                lappend elems $el
                set el {}
            }
            21 - 23 - 38 - 43 - 44 - 47 {}
            default {
                fail $file $off "unknown record type $rt (data type $dt)"
            }
        }
        incr off $len
    }
    if {!$ended} { fail $file $off "no ENDLIB record (truncated stream?)" }
    if {$cell ne ""} { fail $file $off "structure $cell not closed" }
    dict set lib cells $cells
    return $lib
}

proc gds::check_element {file el} {
    set off [dict get $el off]
    set kind [dict get $el kind]
    set xy [dict get $el xy]
    set np [expr {[llength $xy] / 2}]
    switch -- $kind {
        BOUNDARY { if {$np < 4} { fail $file $off "BOUNDARY with $np points" } }
        BOX { if {$np != 5} { fail $file $off "BOX with $np points, want 5" } }
        PATH { if {$np < 2} { fail $file $off "PATH with $np points" } }
        SREF - TEXT { if {$np != 1} { fail $file $off "$kind with $np points, want 1" } }
        AREF {
            if {$np != 3} { fail $file $off "AREF with $np points, want 3" }
            if {![dict exists $el cols]} { fail $file $off "AREF without COLROW" }
        }
        NODE {}
    }
    if {$kind in {SREF AREF} && ![dict exists $el sname]} { fail $file $off "$kind without SNAME" }
    if {$kind eq "TEXT" && ![dict exists $el string]} { fail $file $off "TEXT without STRING" }
}

# Names of the cells no other cell references.
proc gds::tops {lib} {
    set used {}
    dict for {c elems} [dict get $lib cells] {
        foreach el $elems {
            if {[dict exists $el sname]} { dict set used [dict get $el sname] 1 }
        }
    }
    set t {}
    foreach c [dict keys [dict get $lib cells]] {
        if {![dict exists $used $c]} { lappend t $c }
    }
    return $t
}

proc gds::topcell {lib {name ""}} {
    set file [dict get $lib file]
    if {$name ne ""} {
        if {![dict exists [dict get $lib cells] $name]} {
            error "$file: no cell named $name (cells: [lsort [dict keys [dict get $lib cells]]])"
        }
        return $name
    }
    set t [tops $lib]
    if {[llength $t] == 1} { return [lindex $t 0] }
    if {[llength $t] == 0} { error "$file: no top cell (empty library or reference cycle)" }
    error "$file: [llength $t] top cells ([lsort $t]); name the one to check"
}

# ---------------------------------------------------------------- transforms
# A transform is {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.

proc gds::tmul {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s u v
    return [list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
                 [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
                 [expr {$a*$u + $b*$v + $e}] [expr {$c*$u + $d*$v + $f}]]
}

# The element's orientation part (no translation), or an error.
proc gds::el_trans {file el} {
    set off [dict get $el off]
    set st [dict get $el strans]
    if {$st & 0x0006} { fail $file $off "absolute magnification/angle (STRANS $st) not supported" }
    set mag [dict get $el mag]
    if {abs($mag - 1.0) > 1e-9} { fail $file $off "magnification $mag not supported (only 1)" }
    set ang [dict get $el angle]
    set q [expr {round($ang / 90.0)}]
    if {abs($ang - 90.0 * $q) > 1e-6} { fail $file $off "rotation by $ang degrees is not manhattan" }
    set q [expr {(($q % 4) + 4) % 4}]
    # rotation matrices for 0, 90, 180, 270 degrees counter-clockwise
    set rot [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} $q]
    if {$st & 0x8000} {
        # reflect about x first: (x, y) -> (x, -y)
        lassign $rot a b c d
        set rot [list $a [expr {-$b}] $c [expr {-$d}]]
    }
    return [concat $rot 0 0]
}

proc gds::xform {t x y} {
    lassign $t a b c d e f
    return [list [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]]
}

# ---------------------------------------------------------------- polygons

# Is a closed point list (x y x y ..., last point may repeat the first) manhattan?
proc gds::is_manhattan {pts} {
    set n [llength $pts]
    for {set i 0} {$i < $n} {incr i 2} {
        set j [expr {($i + 2) % $n}]
        if {[lindex $pts $i] != [lindex $pts $j] && [lindex $pts $i+1] != [lindex $pts $j+1]} {
            return 0
        }
    }
    return 1
}

proc gds::bbox {pts} {
    set xs {}; set ys {}
    foreach {x y} $pts { lappend xs $x; lappend ys $y }
    set xs [lsort -integer $xs]; set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Decompose a manhattan polygon (nonzero winding) into disjoint rectangles: vertical
# slabs between the distinct x coordinates, y intervals by winding, equal neighbour
# slabs merged.
proc gds::poly_rects {pts} {
    set n [llength $pts]
    # horizontal edges {x1 x2 y dir}
    set edges {}
    set xs {}
    for {set i 0} {$i < $n} {incr i 2} {
        set j [expr {($i + 2) % $n}]
        set x1 [lindex $pts $i]; set y1 [lindex $pts $i+1]
        set x2 [lindex $pts $j]; set y2 [lindex $pts $j+1]
        lappend xs $x1
        if {$y1 == $y2 && $x1 != $x2} {
            if {$x1 < $x2} { lappend edges [list $x1 $x2 $y1 1] } else { lappend edges [list $x2 $x1 $y1 -1] }
        }
    }
    set xs [lsort -integer -unique $xs]
    set slabs {}
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set xa [lindex $xs $k]; set xb [lindex $xs $k+1]
        set cross {}
        foreach e $edges {
            lassign $e e1 e2 y d
            if {$e1 <= $xa && $e2 >= $xb} { lappend cross [list $y $d] }
        }
        set cross [lsort -integer -index 0 $cross]
        set ivs {}
        set w 0
        set start {}
        foreach c $cross {
            lassign $c y d
            set was $w
            incr w $d
            if {$was == 0 && $w != 0} { set start $y }
            if {$was != 0 && $w == 0} {
                if {$y > $start} {
                    if {[llength $ivs] && [lindex $ivs end 1] == $start} {
                        lset ivs end 1 $y
                    } else {
                        lappend ivs [list $start $y]
                    }
                }
            }
        }
        lappend slabs [list $ivs $xa $xb]
    }
    return [slab_rects $slabs]
}

# Rectangles of a list of vertical slabs {y-intervals xa xb} (left to right): neighbour
# slabs with the same intervals merged into one rectangle each.
proc gds::slab_rects {slabs} {
    set out {}
    set prev {}
    foreach sl $slabs {
        lassign $sl ivs xa xb
        if {[llength $prev] && [lindex $prev 0] eq $ivs && [lindex $prev 2] == $xa} {
            lset prev 2 $xb
        } else {
            if {[llength $prev]} { lappend out $prev }
            set prev [list $ivs $xa $xb]
        }
    }
    if {[llength $prev]} { lappend out $prev }
    set rects {}
    foreach sl $out {
        lassign $sl ivs xa xb
        foreach iv $ivs { lappend rects [list $xa [lindex $iv 0] $xb [lindex $iv 1]] }
    }
    return $rects
}

# A path to rectangles (manhattan segments) or {} with offgrid bbox.
# Returns {rects bbox_or_empty}.
proc gds::path_shapes {el pts} {
    set w [dict get $el width]
    if {$w < 0} { set w [expr {-$w}] }   ;# absolute width: same for magnification 1
    set h [expr {$w / 2.0}]
    set pt [dict get $el pathtype]
    set np [expr {[llength $pts] / 2}]
    set manh 1
    for {set i 0} {$i < $np - 1} {incr i} {
        set x1 [lindex $pts [expr {2*$i}]]; set y1 [lindex $pts [expr {2*$i+1}]]
        set x2 [lindex $pts [expr {2*$i+2}]]; set y2 [lindex $pts [expr {2*$i+3}]]
        if {$x1 != $x2 && $y1 != $y2} { set manh 0 }
    }
    if {!$manh || $pt == 1} {
        set bb [bbox $pts]
        set e [expr {int(ceil($h))}]
        return [list {} [list [expr {[lindex $bb 0]-$e}] [expr {[lindex $bb 1]-$e}] \
                                  [expr {[lindex $bb 2]+$e}] [expr {[lindex $bb 3]+$e}]]]
    }
    if {$w == 0} { return [list {} {}] }
    switch -- $pt {
        0 { set b 0; set e 0 }
        2 { set b $h; set e $h }
        4 { set b [dict get $el bgnextn]; set e [dict get $el endextn] }
        default { set b 0; set e 0 }
    }
    set rects {}
    for {set i 0} {$i < $np - 1} {incr i} {
        set x1 [lindex $pts [expr {2*$i}]]; set y1 [lindex $pts [expr {2*$i+1}]]
        set x2 [lindex $pts [expr {2*$i+2}]]; set y2 [lindex $pts [expr {2*$i+3}]]
        if {$x1 == $x2 && $y1 == $y2} continue
        # extension at each end of this segment: path end -> b/e, interior joint -> h
        set ea [expr {$i == 0 ? $b : $h}]
        set eb [expr {$i == $np - 2 ? $e : $h}]
        if {$y1 == $y2} {
            if {$x1 < $x2} {
                set r [list [expr {$x1 - $ea}] [expr {$y1 - $h}] [expr {$x2 + $eb}] [expr {$y1 + $h}]]
            } else {
                set r [list [expr {$x2 - $eb}] [expr {$y1 - $h}] [expr {$x1 + $ea}] [expr {$y1 + $h}]]
            }
        } else {
            if {$y1 < $y2} {
                set r [list [expr {$x1 - $h}] [expr {$y1 - $ea}] [expr {$x1 + $h}] [expr {$y2 + $eb}]]
            } else {
                set r [list [expr {$x1 - $h}] [expr {$y2 - $eb}] [expr {$x1 + $h}] [expr {$y1 + $ea}]]
            }
        }
        set ri {}
        foreach v $r { lappend ri [expr {int(round($v))}] }
        lappend rects $ri
    }
    return [list $rects {}]
}

# ---------------------------------------------------------------- flattening

proc gds::flatten {lib top} {
    variable F
    array unset F
    set F(rects) {}
    set F(offgrid) {}
    set F(texts) {}
    set F(file) [dict get $lib file]
    flatten_cell $lib $top {1 0 0 1 0 0} [list $top]
    return [dict create rects $F(rects) offgrid $F(offgrid) texts $F(texts) top $top \
        dbu_uu [dict get $lib dbu_uu] dbu_m [dict get $lib dbu_m]]
}

proc gds::flatten_cell {lib cell t stack} {
    variable F
    set file $F(file)
    foreach el [dict get $lib cells $cell] {
        set kind [dict get $el kind]
        set key "[dict get $el layer]/[dict get $el datatype]"
        switch -- $kind {
            BOUNDARY - BOX {
                set xy [lrange [dict get $el xy] 0 end-2]  ;# last point closes
                set pts {}
                foreach {x y} $xy { lappend pts {*}[xform $t $x $y] }
                if {[is_manhattan $pts]} {
                    foreach r [poly_rects $pts] { dict lappend F(rects) $key $r }
                } else {
                    dict lappend F(offgrid) $key [bbox $pts]
                }
            }
            PATH {
                set pts {}
                foreach {x y} [dict get $el xy] { lappend pts {*}[xform $t $x $y] }
                lassign [path_shapes $el $pts] rects bb
                foreach r $rects {
                    lassign $r x1 y1 x2 y2
                    if {$x2 > $x1 && $y2 > $y1} { dict lappend F(rects) $key $r }
                }
                if {[llength $bb]} { dict lappend F(offgrid) $key $bb }
            }
            TEXT {
                lassign [xform $t {*}[dict get $el xy]] x y
                lappend F(texts) [list [dict get $el layer] [dict get $el datatype] \
                    [dict get $el string] $x $y]
            }
            SREF - AREF {
                set sn [dict get $el sname]
                if {![dict exists [dict get $lib cells] $sn]} {
                    fail $file [dict get $el off] "$kind to undefined structure $sn in $cell"
                }
                if {$sn in $stack} {
                    fail $file [dict get $el off] "reference cycle: [join $stack { -> }] -> $sn"
                }
                set o [el_trans $file $el]
                set xy [dict get $el xy]
                if {$kind eq "SREF"} {
                    lassign $xy x0 y0
                    set places [list [list $x0 $y0]]
                } else {
                    lassign $xy x0 y0 xc yc xr yr
                    set nc [dict get $el cols]; set nr [dict get $el rows]
                    if {$nc < 1 || $nr < 1} { fail $file [dict get $el off] "AREF with $nc x $nr instances" }
                    set places {}
                    for {set j 0} {$j < $nr} {incr j} {
                        for {set i 0} {$i < $nc} {incr i} {
                            set px [expr {$x0 + ($xc - $x0) * $i / double($nc) + ($xr - $x0) * $j / double($nr)}]
                            set py [expr {$y0 + ($yc - $y0) * $i / double($nc) + ($yr - $y0) * $j / double($nr)}]
                            lappend places [list [expr {int(round($px))}] [expr {int(round($py))}]]
                        }
                    }
                }
                foreach p $places {
                    lassign $p px py
                    set inner [lreplace $o 4 5 $px $py]
                    flatten_cell $lib $sn [tmul $t $inner] [concat $stack [list $sn]]
                }
            }
            default {}
        }
    }
}

# ---------------------------------------------------------------- rectangle sets

# Disjoint rectangles covering the union of a list of rectangles.
proc gds::union {rects} {
    if {![llength $rects]} { return {} }
    set xs {}
    foreach r $rects { lappend xs [lindex $r 0] [lindex $r 2] }
    set xs [lsort -integer -unique $xs]
    # sort by x1 so each slab only scans what can span it
    set rects [lsort -integer -index 0 $rects]
    set slabs {}
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set xa [lindex $xs $k]; set xb [lindex $xs $k+1]
        set ivs {}
        foreach r $rects {
            if {[lindex $r 0] > $xa} break
            if {[lindex $r 2] >= $xb} { lappend ivs [list [lindex $r 1] [lindex $r 3]] }
        }
        set merged {}
        foreach iv [lsort -integer -index 0 $ivs] {
            lassign $iv a b
            if {[llength $merged] && $a <= [lindex $merged end 1]} {
                if {$b > [lindex $merged end 1]} { lset merged end 1 $b }
            } else {
                lappend merged [list $a $b]
            }
        }
        lappend slabs [list $merged $xa $xb]
    }
    return [slab_rects $slabs]
}

# Intersection of two rectangles, or {} when they share no area.
proc gds::isect {r s} {
    set x1 [expr {max([lindex $r 0], [lindex $s 0])}]
    set y1 [expr {max([lindex $r 1], [lindex $s 1])}]
    set x2 [expr {min([lindex $r 2], [lindex $s 2])}]
    set y2 [expr {min([lindex $r 3], [lindex $s 3])}]
    if {$x2 > $x1 && $y2 > $y1} { return [list $x1 $y1 $x2 $y2] }
    return {}
}

# Disjoint pieces of (union A) AND (union B).
proc gds::and {a b} {
    set ua [union $a]; set ub [union $b]
    set out {}
    # sweep in x: both lists sorted by their left edge; each piece of A meets only the
    # pieces of B whose left edge lies before its right edge and that reach past its left
    set ua [lsort -integer -index 0 $ua]
    set ub [lsort -integer -index 0 $ub]
    set nb [llength $ub]
    set start 0
    set active {}
    foreach r $ua {
        lassign $r x1 - x2
        while {$start < $nb && [lindex $ub $start 0] < $x2} { lappend active [lindex $ub $start]; incr start }
        set keep {}
        foreach s $active {
            # a piece of B that ends at or left of this piece's left edge meets no later
            # piece of A either (their left edges only grow): drop it
            if {[lindex $s 2] <= $x1} continue
            lappend keep $s
            set i [isect $r $s]
            if {[llength $i]} { lappend out $i }
        }
        set active $keep
    }
    return $out
}

# Do two rectangles touch (share an edge segment of positive length) or overlap?
proc gds::touch {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    set ox [expr {min($a2, $c2) - max($a1, $c1)}]
    set oy [expr {min($b2, $d2) - max($b1, $d1)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# Group disjoint rectangles into connected components. Returns a list of
# {bbox area rects}.
proc gds::components {rects} {
    # sorted by left edge, a rectangle can touch only the later ones whose left edge is
    # at or before its right edge (a sweep in x; the order of the result is by left edge)
    set rects [lsort -integer -index 0 $rects]
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        set ri [lindex $rects $i]
        set xr [lindex $ri 2]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set rj [lindex $rects $j]
            if {[lindex $rj 0] > $xr} break
            if {[touch $ri $rj]} {
                set a [_find p $i]; set b [_find p $j]
                if {$a != $b} { set p($a) $b }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [_find p $i] [lindex $rects $i] }
    set out {}
    dict for {k rs} $groups {
        set area 0
        set x1 {}; set y1 {}; set x2 {}; set y2 {}
        foreach r $rs {
            lassign $r a b c d
            set area [expr {$area + ($c - $a) * ($d - $b)}]
            if {$x1 eq "" || $a < $x1} { set x1 $a }
            if {$y1 eq "" || $b < $y1} { set y1 $b }
            if {$x2 eq "" || $c > $x2} { set x2 $c }
            if {$y2 eq "" || $d > $y2} { set y2 $d }
        }
        lappend out [list [list $x1 $y1 $x2 $y2] $area $rs]
    }
    return $out
}

# Rectangles of one or more "layer/datatype" keys of a flattened dict.
proc gds::layer {flat keys} {
    set out {}
    foreach k $keys {
        if {[dict exists $flat rects $k]} { lappend out {*}[dict get $flat rects $k] }
    }
    return $out
}

proc gds::layer_offgrid {flat keys} {
    set out {}
    foreach k $keys {
        if {[dict exists $flat offgrid $k]} { lappend out {*}[dict get $flat offgrid $k] }
    }
    return $out
}

# A coarse spatial index of rectangles: dict {bx by} -> rectangles touching that bin of
# size bin (dbu). gds::near gives the rectangles of the bins a box touches (each once).
proc gds::index {rects bin} {
    set idx [dict create bin $bin]
    set n 0
    foreach r $rects {
        lassign $r a b c d
        for {set i [expr {$a / $bin}]} {$i <= $c / $bin} {incr i} {
            for {set j [expr {$b / $bin}]} {$j <= $d / $bin} {incr j} {
                dict lappend idx $i,$j $n
            }
        }
        dict set idx r$n $r
        incr n
    }
    return $idx
}

proc gds::near {idx box} {
    set bin [dict get $idx bin]
    lassign $box a b c d
    set seen {}
    set out {}
    for {set i [expr {$a / $bin}]} {$i <= $c / $bin} {incr i} {
        for {set j [expr {$b / $bin}]} {$j <= $d / $bin} {incr j} {
            if {![dict exists $idx $i,$j]} continue
            foreach n [dict get $idx $i,$j] {
                if {[dict exists $seen $n]} continue
                dict set seen $n 1
                lappend out [dict get $idx r$n]
            }
        }
    }
    return $out
}

proc gds::_find {arr i} {
    upvar 1 $arr p
    while {$p($i) != $i} { set p($i) $p($p($i)); set i $p($i) }
    return $i
}
