# rcwire.tcl: what the wiring-resistance checks share (sourced by tests/test_rc_wire_r.tcl,
# tests/test_rc_wire_route.tcl and tests/test_mut_rc_wire.tcl). Independent of
# flow/extract.tcl: its own Magic script, its own netlist reading.
#
#   rcw::style rc               the Magic extract style of an RC corner: nom -> ngspice(),
#                               X -> ngspice(X)
#   rcw::magic_script cell style flatcells
#                               Magic's own R+C extraction (the commands flow/extract.tcl's
#                               header documents) of GDS in.gds, top cell cell, into own_rc.spice
#   rcw::magic_job gds cell rc dir flatcells
#                               a pool job (tests/pool.tcl) running that script plainly (the
#                               kit's magicrc, no staging) in dir, the GDS copied in
#   rcw::magic_read dir style   {count sum} of dir/own_rc.spice; an error naming the log when
#                               Magic wrote none or did not take the style
#   rcw::rsum file              {count sum} of the R elements of a netlist file (values as
#                               ngspice reads them: rcw::num)
#   rcw::compare flow magic     "" when flow {count sum} is Magic's within rcw::tol_n and
#                               rcw::tol_sum (relative), else what differs
#   rcw::bench_netlists cell    the extracted netlists the cell's rc bench decks included:
#                               dict file -> {rc R cell C decks N}
#   rcw::apply_patch src patch dst
#                               a copy of src with a unified diff applied (patch, no fuzz);
#                               an error naming the patch
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] pool.tcl]

namespace eval rcw {
    # Magic's network moves a little from run to run (extresist orders it by memory
    # address: measured 1320 to 1324 R, 9155 to 9161 ohm on usrc_mini); a wrong unit,
    # factor or RC corner moves the sum by 15 % or more
    variable tol_n 0.01
    variable tol_sum 0.02
}

proc rcw::style {rc} { return [expr {$rc eq "nom" ? "ngspice()" : "ngspice($rc)"}] }

proc rcw::magic_script {cell style flatcells} {
    set fl ""
    foreach c $flatcells { append fl "gds flatglob [list [regsub -all {([][*?\\])} $c {\\\1}]]\n" }
    return "crashbackups stop
${fl}gds read in.gds
load $cell
select top cell
flatten -nolabels -dotoplabels ${cell}_own
load ${cell}_own
cellname delete $cell
select top cell
extract style $style
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o own_rc.spice
quit -noprompt
"
}

proc rcw::magic_job {gds cell rc dir flatcells} {
    file delete -force $dir
    file mkdir $dir
    file copy $gds [file join $dir in.gds]
    hovrat::write_file [file join $dir own.tcl] [magic_script $cell [style $rc] $flatcells]
    set rcfile [file join [hovrat::kitdir] libs.tech magic ihp-sg13g2.magicrc]
    return [dict create cmd [list env -C $dir [hovrat::need_tool magic] -dnull -noconsole -rcfile $rcfile own.tcl] \
        env {PDK ihp-sg13g2} log [file join $dir magic.log]]
}

proc rcw::magic_read {dir style} {
    set log [file join $dir magic.log]
    set f [file join $dir own_rc.spice]
    if {![file exists $f] || [file size $f] == 0} { error "Magic wrote no netlist ([hovrat::log_tail $log 1])" }
    set fh [open $log]; set t [read $fh]; close $fh
    if {[string first "Extraction style is now \"$style\"" $t] < 0} { error "Magic did not take style $style (log $log)" }
    return [rsum $f]
}

proc rcw::rsum {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set n 0; set s 0.0
    foreach l [split $t \n] {
        if {![regexp {^[Rr]\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} continue
        incr n; set s [expr {$s + [num $v $file]}]
    }
    return [list $n $s]
}

# A SPICE value as ngspice reads it: number, scale suffix (f p n u m k meg g t), unit letters.
proc rcw::num {s {where ""}} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $s -> v sfx]} {
        error "$where: '$s' is not a SPICE number"
    }
    set sfx [string tolower $sfx]
    set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 mil 25.4e-6 g 1e9 t 1e12} $sfx]
    return [expr {$v * $m}]
}

proc rcw::compare {flow magic} {
    variable tol_n; variable tol_sum
    lassign $flow fn fs; lassign $magic mn ms
    if {$mn == 0 || $ms == 0} { return "no R in Magic's own netlist" }
    set dn [expr {($fn - $mn) / double($mn)}]; set ds [expr {($fs - $ms) / $ms}]
    if {abs($dn) <= $tol_n && abs($ds) <= $tol_sum} { return "" }
    return [format "%d R, %.6g ohm against Magic's own %d R, %.6g ohm (count %+.2f %%, sum %+.2f %%; limits %g %%, %g %%)" \
        $fn $fs $mn $ms [expr {100 * $dn}] [expr {100 * $ds}] [expr {100 * $tol_n}] [expr {100 * $tol_sum}]]
}

# The decks every rc run of the cell left (build/<cell>/sim/ci/<bench>-rc*/run/<job>/deck.sp,
# the Monte Carlo conditions' one folder deeper): each included file headed
# `* rc_corner R:` is an extracted netlist; its cell is its .subckt.
proc rcw::bench_netlists {cell} {
    set base [file join [hovrat::build_dir] $cell sim ci]
    set decks [concat [glob -nocomplain -directory $base -- *-rc*/run/*/deck.sp] \
        [glob -nocomplain -directory $base -- */*-rc*/run/*/deck.sp]]
    set out {}
    foreach d [lsort -unique $decks] {
        set fh [open $d]; set t [read $fh]; close $fh
        foreach l [split $t \n] {
            if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)\s*$} $l -> inc]} continue
            if {[dict exists $out $inc]} { dict set out $inc decks [expr {[dict get $out $inc decks] + 1}]; continue }
            if {[catch {open $inc} fh]} { error "$d: included file $inc not readable" }
            set head [read $fh 4000]; close $fh
            if {![regexp -line {^\* rc_corner (\S+):} $head -> rc]} continue
            if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)} $head -> c]} { error "$inc: no .subckt in its first lines" }
            dict set out $inc [dict create rc $rc cell $c decks 1]
        }
    }
    return $out
}

proc rcw::apply_patch {src patch dst} {
    file mkdir [file dirname $dst]
    if {[catch {exec patch --fuzz=0 --batch --no-backup-if-mismatch -o $dst $src -i $patch 2>@1} out]} {
        error "$patch does not apply to $src: $out"
    }
    return $dst
}

# A copy of flow/extract.tcl with a patch applied (patch "": the file as it is, uncopied),
# in build/tests/<dir>/<name>/flow/ beside a lib/hovrat.tcl that sources the project's,
# so that it runs as the flow's own (hovrat::root the project). Returns its path.
proc rcw::extract_copy {dir name patch} {
    set src [file join [hovrat::root] flow extract.tcl]
    if {$patch eq ""} { return $src }
    set d [file join [hovrat::build_dir] tests $dir $name]
    file delete -force $d
    hovrat::write_file [file join $d lib hovrat.tcl] "source [list [file join [hovrat::root] lib hovrat.tcl]]\n"
    return [apply_patch $src $patch [file join $d flow extract.tcl]]
}

# The resistance between nodes a and b of the R elements of a netlist text (subckt sub):
# nodal analysis of the R network joining them (1 A into a, b grounded). An error when
# they are not joined by resistors.
proc rcw::r_between {text sub a b} {
    set edges {}; set inside 0
    foreach l [split $text \n] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} { set inside [expr {[lindex $toks 1] eq $sub}]; continue }
        if {$k eq ".ends"} { set inside 0; continue }
        if {$inside && [string index $k 0] eq "r"} {
            lappend edges [list [lindex $toks 1] [lindex $toks 2] [num [lindex $toks 3] $sub]]
        }
    }
    # the nodes joined to a
    set seen [dict create $a 1]; set todo [list $a]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        foreach e $edges {
            lassign $e p q
            foreach {x y} [list $p $q $q $p] {
                if {$x eq $n && ![dict exists $seen $y]} { dict set seen $y 1; lappend todo $y }
            }
        }
    }
    if {![dict exists $seen $b]} { error "no resistor path from $a to $b" }
    set nodes [lsearch -all -inline -not -exact [dict keys $seen] $b]
    set idx {}; set i 0
    foreach n $nodes { dict set idx $n $i; incr i }
    set N [llength $nodes]
    set G {}
    for {set r 0} {$r < $N} {incr r} { lappend G [lrepeat [expr {$N + 1}] 0.0] }
    foreach e $edges {
        lassign $e p q v
        if {![dict exists $seen $p]} continue
        set g [expr {1.0 / $v}]
        foreach {x y} [list $p $q $q $p] {
            if {![dict exists $idx $x]} continue
            set ix [dict get $idx $x]
            lset G $ix $ix [expr {[lindex $G $ix $ix] + $g}]
            if {[dict exists $idx $y]} {
                set iy [dict get $idx $y]
                lset G $ix $iy [expr {[lindex $G $ix $iy] - $g}]
            }
        }
    }
    set ia [dict get $idx $a]
    lset G $ia $N 1.0
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $N} {incr c} {
        set p $c
        for {set r $c} {$r < $N} {incr r} { if {abs([lindex $G $r $c]) > abs([lindex $G $p $c])} { set p $r } }
        if {$p != $c} { set t [lindex $G $c]; lset G $c [lindex $G $p]; lset G $p $t }
        set piv [lindex $G $c $c]
        for {set r 0} {$r < $N} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $G $r $c] / $piv}]
            if {$f == 0} continue
            set row [lindex $G $r]
            for {set k $c} {$k <= $N} {incr k} { lset row $k [expr {[lindex $row $k] - $f * [lindex $G $c $k]}] }
            lset G $r $row
        }
    }
    return [expr {[lindex $G $ia $N] / [lindex $G $ia $ia]}]
}

# A subckt of Magic's own top-level netlist (file), for the cell's benches: `.subckt cell
# pins` around its elements, Magic's substrate node 0 named VSS, pre_layout=0 on every MOS
# and postsim=1 on every kit resistor (as flow/extract.tcl's header says the flow's
# netlist must be; the capacitors as Magic wrote them: no DC figure sees them).
proc rcw::own_subckt {file cell pins} {
    set fh [open $file]; set t [read $fh]; close $fh
    set o [list "* Magic's own R+C netlist of $cell (tests/rcwire.tcl rcw::own_subckt)" ".subckt $cell [join $pins]"]
    foreach l [split [string map {"\n+" " "} $t] \n] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [string index [lindex $toks 0] 0]]
        if {$k ni {r c x}} continue
        set vss [lmap n $toks { expr {$n eq "0" ? "VSS" : $n} }]
        if {$k in {r c}} {
            set toks [lreplace $toks 1 2 {*}[lrange $vss 1 2]]
        } else {
            set toks $vss
            if {[regexp {\msg13_(hv|lv)_[np]mos\M} $l]} { lappend toks pre_layout=0 }
            if {[regexp {\m(rppd|rsil|rhigh)\M} $l]} { lappend toks postsim=1 }
        }
        lappend o [join $toks]
    }
    lappend o ".ends $cell"
    return [join $o \n]\n
}

# The cell's extraction check deck (cell.tcl extract deck) for one netlist, its results
# printed in full (`print`, 12 digits, in place of `echo "RES key $&var"`): returns
# {deck {var key ..}}.
proc rcw::check_deck {cell netfile} {
    set kit [hovrat::kitdir]
    set decl [hovrat::cell $cell]
    set tpl [file join [dict get $decl dir] [dict get $decl extract deck]]
    set fh [open $tpl]; set t [read $fh]; close $fh
    set keys {}
    set out {}
    foreach l [split $t \n] {
        if {[regexp {^\s*echo\s+"RES (\w+) \$&(\w+)"\s*$} $l -> k v]} { dict set keys $v $k; set l "print $v" }
        if {[regexp -nocase {^\s*set\s+num_threads\s*=} $l]} { lappend out $l "set numdgt=12"; continue }
        lappend out $l
    }
    if {![dict size $keys]} { error "$tpl: no `echo \"RES key \$&var\"` line" }
    set models [file join $kit libs.tech ngspice models]
    set deck [string map [list @LIB@ [file join $models cornerMOShv.lib] @RESLIB@ [file join $models cornerRES.lib] @NET@ $netfile] [join $out \n]]
    return [list $deck $keys]
}

# The figures (key -> value) an ngspice log of a check_deck printed.
proc rcw::check_read {log keys} {
    set fh [open $log]; set t [read $fh]; close $fh
    set r {}
    foreach l [split $t \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $l -> v x] && [dict exists $keys $v] && [string is double -strict $x]} {
            dict set r [dict get $keys $v] $x
        }
    }
    return $r
}

# The wiring part of the extraction check's figures: for each declared figure (cell.tcl
# extract figures: name -> {key ..}) the R+C value less the schematic's, on the flow's
# netlist against Magic's own. Held where Magic's own wiring part is at least floor of the
# schematic value (below it the op is not resolved that finely): within tol of it.
# sch flow own: key -> value. Returns {held {name ..} why {..} worst W}, W the largest
# relative difference of a held figure's wiring parts.
namespace eval rcw { variable wire_tol 0.15; variable wire_floor 1e-6 }
proc rcw::wiring_judge {figs sch flow own} {
    variable wire_tol; variable wire_floor
    set held {}; set why {}; set worst 0.0
    dict for {name spec} $figs {
        set k [lindex $spec 0]
        foreach {what d} [list schematic $sch flow $flow own $own] {
            if {![dict exists $d $k]} { lappend why "$name: no $k on the $what netlist"; continue }
        }
        if {![dict exists $sch $k] || ![dict exists $flow $k] || ![dict exists $own $k]} continue
        set s [dict get $sch $k]
        set wf [expr {[dict get $flow $k] - $s}]; set wo [expr {[dict get $own $k] - $s}]
        if {abs($wo) < $wire_floor * abs($s) || $wo == 0} continue
        lappend held $name
        set r [expr {$wf / $wo}]
        if {abs($r - 1) > $worst} { set worst [expr {abs($r - 1)}] }
        if {abs($r - 1) > $wire_tol} {
            lappend why [format "%s: wiring part %.4g on the flow's netlist, %.4g on Magic's own (ratio %.3f, limit %g %%)" \
                $name $wf $wo $r [expr {100 * $wire_tol}]]
        }
    }
    return [dict create held $held why $why worst $worst]
}

# Pool jobs running the cell's check deck (rcw::check_deck) on each netlist of nets (tag ->
# file) in dir: returns {jobs {tag {log keys} ..}}.
proc rcw::dc_jobs {cell nets dir} {
    hovrat::spice_rundir $dir
    set jobs {}; set runs {}
    dict for {tag f} $nets {
        lassign [check_deck $cell $f] deck keys
        set name [regsub -all {[^A-Za-z0-9_.]} $tag _]
        hovrat::write_file [file join $dir $name.cir] $deck
        dict set jobs dc:$cell:$tag [dict create cmd [list env -C $dir [hovrat::need_tool ngspice] -b $name.cir] log [file join $dir $name.log]]
        dict set runs $tag [list [file join $dir $name.log] $keys]
    }
    return [list $jobs $runs]
}
