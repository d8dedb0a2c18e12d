# extract.tcl: Magic R+C parasitic extraction of a cell for re-simulation.
#
#   tclsh flow/extract.tcl <gds> <outdir> <cell>
#   tclsh flow/extract.tcl -verify <rc.spice> <outdir> <cell>   (checks only, on a given netlist)
#
# The cell (its top cell in the GDS, its subckt) declares its pins and the DC verification
# bench in cells/<cell>/cell.tcl (hovrat::cell, key extract).
#
# RC corners: the extraction runs once per RC corner the cell's post-layout runs take
# (hovrat::rc_corners_needed: the spec's rc_pairs, rc_res_pairs, mc_rc_corner over the
# corners of its rc benches and of the rc benches that include it), nom (style ngspice())
# first, each in its own folder <outdir>/magic (nom) or magic_<corner> (ext::magic_extract,
# the one Magic invocation); nom writes <cell>.rc.spice and <cell>.c.spice, another corner
# <cell>.rc_<corner>.spice and <cell>.c_<corner>.spice, each netlist headed
# `* rc_corner <corner>: ...` (flow/sim.tcl reads it back). Per corner, Magic
# (batch, the kit's magicrc) reads the GDS (the cells that hold a resistor body
# flattened while it reads: hovrat::flat_on_read), flattens the top cell (subcell labels
# dropped, top-level labels and ports kept), extracts with the corner's style, then
#   extract do resistance; extract all; ext2sim; extresist all (tolerance 10);
#   ext2spice cthresh 0 rthresh 0, extresist off  -> <outdir>/<cell>.c.spice (C only)
#   ext2spice cthresh 0 rthresh 0, extresist on   -> R network for <cell>.rc.spice
# Before ext2spice the .ext file is scanned for infinite/NaN capacitances (Magic computes
# them for shapes closer than a cap rule's offset, i.e. a spacing error) and the run stops
# with an error: ext2spice otherwise loops forever on them (seen on a test layout).
# The netlists are rewritten so that they drop into the schematic benches:
#   - `.subckt <cell> <pins>` in the pin order of cells/<cell>/<cell>.sp;
#   - every MOS gets pre_layout=0: Magic extracts the gate-poly to contact/metal coupling
#     and writes as/ad/ps/pd from the drawn diffusion, so the model's pre-layout
#     estimates (pre_layout=1: outer fringe cfrw, longer lov/dlq) would count them twice;
#     pre_layout only changes charge/capacitance terms, not the DC current;
#   - every kit resistor (rppd, rsil, rhigh) gets postsim=1: Magic's R network draws the
#     poly-contact cuts of each head (tech `contact pc 15000` mOhm per cut: measured 2.50
#     ohm per head of a 2.2 um wide rppd, 6 cuts; the network changes by exactly the cut
#     count when the cut resistance is changed) and the body's capacitance to its
#     surroundings; postsim=1 takes the same two out of the model (head rz = (rzspec -
#     rqrc)/w, rqrc/w = 2.05 ohm at 2.2 um; body area/perimeter caps reduced), so each is
#     counted once. The C-only netlist gets it too (its body caps are Magic's); it draws
#     no R, so its heads lack rqrc/w: it is a capacitance record, no bench runs on it;
#   - capacitors: Magic 8.3.629's RC output lumps each resistive net's whole capacitance
#     (coupling included) to the substrate and keeps some coupling caps as well (up to
#     1.5x per net measured); the RC netlist therefore takes Magic's R network and devices
#     and every capacitor of the C-only extraction, once, on one node of the net's R
#     network (see ext::merge_caps). ccap_total of the RC and C-only netlists are equal;
#     Magic's own RC-mode total is kept as figure ccap_total_magic_rc for the record;
#   - a substrate node Magic calls 0 becomes VSS (no global node inside the subckt; with
#     the cell's p+ tap Magic already names the substrate VSS);
#   - no model library is included (the benches load the kit models).
# Magic's hv MOS carry no ng/m: the model defaults ng=1 m=1 hold (all devices one finger).
# Magic writes a kit resistor as `X<n> a b sub rppd l=5.1u w=2.2u` (no b, ps or m: the
# model defaults b=0 m=1 hold for the generator's straight bar 0 body); the device
# comparison takes model, w, l and m (m expanded into copies) of MOS and resistors alike.
# Resistor cells and the GDS read: Magic's GDS input makes the resistor types (pres, nres,
# xres) only where POLYRES/RESDEF and EXTBLOCK meet within one cell, and the EXTBLOCK
# of a Magic-drawn rppd is the top cell's MASKHINTS_EXTBLOCK (kit-notes) while POLYRES
# is in the generator's cell: read as is, the resistors vanish (measured: a 1-rppd cell
# extracts to two wires and caps). The cells that hold a resistor marker (POLYRES,
# RESDEF; the kit's cifin layer numbers), and every cell above one, except the top, are
# therefore flattened on input (`gds flatglob`), their labels dropped like the flatten
# below; a cell without resistors reads exactly as before.
# The dummies (D=G=S=B=VSS) come out with one merged S/D terminal (as=ps=0 on the other:
# the model then computes its own, harmless on an all-VSS device); they are Magic's
# extraction warnings, one per dummy (figure magic_ext_warnings).
# Resistor bodies (rppd, rsil, rhigh) float in DC in Magic's netlist (the body is a node of
# its own, joined to the heads and the substrate by capacitors only): a bench on it needs
# `.option rshunt` (flow/sim.tcl sets it for rc; the extraction check deck of a resistor
# cell sets it, on both netlists); metal resistors are plain R.
#
# Verification (all must hold for verdict pass; the structural checks on every RC
# corner's netlists, the DC bench on nom's):
#   - device count and the multiset of (model, W, L) equal the schematic's (the sim form
#     of cells/<cell>/<cell>.sp with its sizing.tcl, generated here, not read from the
#     netlist step); pins equal the schematic's, in order; pre_layout=0 on every MOS;
#     postsim=1 on every kit resistor; no .lib/.include;
#   - the cell's DC bench (cell.tcl extract deck, own .spiceinit, one thread; tokens @LIB@
#     cornerMOShv.lib, @RESLIB@ cornerRES.lib, @NET@ the netlist) on the schematic and the
#     RC netlist: each declared figure {key {factor sizing-key} ?tol?} of the RC netlist
#     within tol (relative; default ext::tol_rel, 0.5 %) of the schematic's and within
#     10 % of its nominal (a wrong mirror or a swapped switch fails). A resistor cell's deck
#     sets `.option rshunt` itself (the bodies float in DC).
#   - every RC corner but nom took effect: Magic took its style (its log says so; an
#     unknown style leaves the old one silently), and its total R and C moved from nom's
#     the way its name says (ext::rc_moved; detail rc_corner_not_applied);
#   - every RC corner's R+C netlist carries Magic's wiring resistance: its R elements are
#     those of Magic's magic_rc.spice of the same run, node for node and value for value
#     (ext::r_held; the rewrite and the merge must not touch an R but name node 0 VSS;
#     detail r_not_magic, r_not_magic_<corner> for the other corners). That Magic
#     itself ran as documented above is held from outside: tests/test_rc_wire_r.tcl
#     (Magic's own run on the same GDS), tests/test_rc_wire_route.tcl (sheet resistance).
# Result <outdir>/result.tcl: step extract, verdict, seconds, figures {verified 1|0 devices N
# rc_elements N ccap_total F r_total F r_elements N r_total_magic F r_elements_magic N
# c_elements N c_only_ccap_total F <figure>_rc ...; the same with suffix _<corner> for each
# other RC corner}, conditions rc_corners, detail rc_netlists (the cell's extraction row
# gates `verified`).
# Exit 0 pass; 1 fail (the verification above, or an extraction that went wrong because of
# the layout: Magic's error, a netlist ngspice cannot run; recorded with verdict fail and
# the reason as detail error); 2 error (missing file, tool or kit named: stops the build).

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib hovrat.tcl]

namespace eval ext {
    variable cell ""       ;# the cell of this run (ext::main)
    variable decl {}       ;# its declaration (hovrat::cell)
    variable tol_rel 0.005
    variable mos_re {^sg13_(hv|lv)_[np]mos$}
    variable res_models {rppd rsil rhigh}
    # the kit's cifin layers that mark a resistor body (read from ihp-sg13g2-cifin.tech)
}

proc ext::is_mos {model} { variable mos_re; return [regexp $mos_re $model] }
proc ext::is_res {model} { variable res_models; return [expr {$model in $res_models}] }

# SPICE number with an optional scale suffix (f p n u m k meg g t) and unit letters.
proc ext::num {s} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$} $s -> v sfx]} {
        error "not a SPICE number: $s"
    }
    set m [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
        [string tolower $sfx]]
    return [expr {$v * $m}]
}

# Join continuation lines; returns a list of logical lines.
proc ext::lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Summary of a netlist's subckt: pins, devices {name model w l}, R and C counts, C total.
proc ext::summary {text subckt} {
    set pins {}; set devs {}; set nr 0; set nc 0; set ctot 0.0; set rtot 0.0; set inside 0
    foreach l [lines $text] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $t]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} {
            if {[lindex $toks 1] eq $subckt} { set inside 1; set pins [lrange $toks 2 end] }
            continue
        }
        if {$k eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        switch -- [string toupper [string index $t 0]] {
            X {
                set pos {}; set p {}
                foreach tok [lrange $toks 1 end] {
                    if {[regexp {^(\w+)=(.*)$} $tok -> a b]} { dict set p [string tolower $a] $b } else { lappend pos $tok }
                }
                set model [lindex $pos end]
                set w [expr {[dict exists $p w] ? [num [dict get $p w]] : 0}]
                set l [expr {[dict exists $p l] ? [num [dict get $p l]] : 0}]
                set m [expr {[dict exists $p m] ? [num [dict get $p m]] : 1}]
                set ng [expr {[dict exists $p ng] ? [num [dict get $p ng]] : 1}]
                lappend devs [list [lindex $toks 0] $model $w $l $m $ng [lrange $pos 0 end-1] $p]
            }
            R { incr nr; set rtot [expr {$rtot + [num [lindex $toks 3]]}] }
            C { incr nc; set ctot [expr {$ctot + [num [lindex $toks 3]]}] }
        }
    }
    return [dict create pins $pins devices $devs r $nr c $nc ctot $ctot rtot $rtot]
}

# The R elements of a netlist's subckt as a sorted list of {node node value}: the two
# nodes in sorted order, Magic's substrate node 0 read as VSS (ext::rewrite's one change),
# the value as a number (one that is no SPICE number kept as its text, marked ?).
proc ext::relements {text subckt} {
    set out {}; set inside 0
    foreach l [lines $text] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} { set inside [expr {[lindex $toks 1] eq $subckt}]; continue }
        if {$k eq ".ends"} { set inside 0; continue }
        if {!$inside || [string index $k 0] ne "r"} continue
        set nodes [lsort [lmap n [lrange $toks 1 2] { expr {$n eq "0" ? "VSS" : $n} }]]
        if {[catch {num [lindex $toks 3]} v]} { set v "?[lindex $toks 3]" }
        lappend out [list {*}$nodes $v]
    }
    return [lsort -index 0 [lsort -index 1 [lsort -dictionary -index 2 $out]]]
}

# Is a written R+C netlist's wiring resistance Magic's own (the rewrite and the merge
# must not touch an R element): the R elements of subckt cell in text against those of
# subckt flat in Magic's netlist mtext (ext::relements), the same nodes, each value
# within 1e-9 (relative). Returns {magic_count magic_sum why}, why "" when they agree.
proc ext::r_held {text cell mtext flat} {
    set a [relements $text $cell]; set m [relements $mtext $flat]
    set sa 0.0; foreach e $a { if {[string is double -strict [lindex $e 2]]} { set sa [expr {$sa + [lindex $e 2]}] } }
    set sm 0.0; foreach e $m { if {[string is double -strict [lindex $e 2]]} { set sm [expr {$sm + [lindex $e 2]}] } }
    set why ""
    if {[llength $a] != [llength $m]} {
        set why "[llength $a] R elements, Magic's netlist [llength $m]"
    } else {
        foreach x $a y $m {
            lassign $x xa xb xv; lassign $y ya yb yv
            if {$xa ne $ya || $xb ne $yb || ![string is double -strict $xv] || ![string is double -strict $yv]
                    || abs($xv - $yv) > 1e-9 * max(abs($xv), abs($yv))} {
                set why "R elements differ from Magic's (first: {$x} against {$y})"
                break
            }
        }
    }
    if {$why ne ""} { append why "; R sum [format %.6g $sa] ohm, Magic's [format %.6g $sm] ohm" }
    return [list [llength $m] [format %.6g $sm] $why]
}

# Multiset key of a device: model, W and L in nm (m and ng expanded into copies).
proc ext::devkeys {devs} {
    set keys {}
    foreach d $devs {
        lassign $d name model w l m ng
        for {set i 0} {$i < round($m)} {incr i} {
            lappend keys [format "%s w=%.0fn l=%.0fn" $model [expr {$w * 1e9}] [expr {$l * 1e9}]]
        }
    }
    return [lsort $keys]
}

# Rewrite Magic's netlist: subckt name and pin order, pre_layout=0, node 0 -> VSS.
proc ext::rewrite {text flatname pins src {rc nom}} {
    set out {}
    set found 0
    set magpins {}
    variable cell
    lappend out "* $cell post-layout netlist ([expr {[string match *rc* [file tail $src]] ? {R+C} : {C only}}]) from Magic"
    # the RC corner, read back by flow/sim.tcl from the netlist a deck included
    lappend out "* rc_corner $rc: Magic extract style [hovrat::rc_style $rc]"
    lappend out "* written by flow/extract.tcl; MOS carry pre_layout=0, kit resistors postsim=1 (parasitics come from the layout);"
    lappend out "* the substrate node of Magic's parasitic caps is VSS; no model library included."
    foreach l [lines $text] {
        set t [string trim $l]
        set toks [regexp -all -inline {\S+} $t]
        if {[string tolower [lindex $toks 0]] eq ".subckt"} {
            if {[lindex $toks 1] ne $flatname} { error "$src: unexpected subckt [lindex $toks 1] (want $flatname)" }
            set magpins [lrange $toks 2 end]
            set found 1
            lappend out ".subckt $cell [join $pins]"
            continue
        }
        if {$t eq "" || [string index $t 0] eq "*"} { lappend out $l; continue }
        if {[string index $t 0] eq "."} { lappend out $l; continue }
        # replace node 0 (Magic's substrate) by VSS in node positions
        set new {}
        foreach tok $toks {
            if {$tok eq "0"} { lappend new VSS } else { lappend new $tok }
        }
        set c [string toupper [string index $t 0]]
        if {$c eq "C" || $c eq "R"} {
            # name n1 n2 value: only nodes 1 and 2 were candidates; value 0 is not a node
            set new [lreplace $new 3 3 [lindex $toks 3]]
        }
        if {$c eq "X"} {
            # the model: the last token that is no parameter
            set model [lindex [lsearch -all -inline -not -regexp $toks {=}] end]
            if {[is_mos $model] && [lsearch -regexp $toks {^pre_layout=}] < 0} { lappend new pre_layout=0 }
            if {[is_res $model] && [lsearch -regexp $toks {^postsim=}] < 0} { lappend new postsim=1 }
        }
        lappend out [join $new]
    }
    if {!$found} { error "$src: no .subckt $flatname in Magic's netlist" }
    set missing {}
    foreach p $pins { if {$p ni $magpins} { lappend missing $p } }
    set extra {}
    foreach p $magpins { if {$p ni $pins} { lappend extra $p } }
    return [list [join $out \n] $missing $extra $magpins]
}

# Magic 8.3's extresist/ext2spice (measured on this kit) lumps every resistive net's
# total capacitance, coupling included, to the substrate at its rnodes and still writes
# the coupling caps between nets whose name survives: per-net capacitance came out up to
# 1.5x the C-only extraction. So the RC netlist keeps Magic's R network and devices, drops
# Magic's RC-mode capacitors, and takes every capacitor of the C-only extraction (ground
# and coupling, each counted once), placing a net's capacitors on one node of its R
# network (the net's own name where it survives, else its most-connected .tN/.nN node).
# Returns {text ccap_magic_rc floating_nodes}.
proc ext::merge_caps {rctext ctext} {
    set body {}
    set refs {}
    set cmagic 0.0
    foreach l [lines $rctext] {
        set t [string trim $l]
        set c [string toupper [string index $t 0]]
        if {$c eq "C"} {
            set cmagic [expr {$cmagic + [num [lindex [regexp -all -inline {\S+} $t] 3]]}]
            continue
        }
        lappend body $l
        if {$c eq "R" || $c eq "X"} {
            set toks [regexp -all -inline {\S+} $t]
            set nodes [expr {$c eq "R" ? [lrange $toks 1 2] : [lrange $toks 1 4]}]
            foreach n $nodes { dict incr refs $n }
        }
        if {[string tolower [lindex [regexp -all -inline {\S+} $t] 0]] eq ".subckt"} {
            foreach n [lrange [regexp -all -inline {\S+} $t] 2 end] { dict incr refs $n 0 }
        }
    }
    # node map for the C-only names
    set map {}
    set floating {}
    set caps {}
    set k 0
    foreach l [lines $ctext] {
        set toks [regexp -all -inline {\S+} [string trim $l]]
        if {[string toupper [string index [lindex $toks 0] 0]] ne "C"} continue
        set new {}
        foreach n [lrange $toks 1 2] {
            if {![dict exists $map $n]} {
                if {[dict exists $refs $n] || $n eq "0"} {
                    dict set map $n $n
                } else {
                    set base [regsub {#$} $n {}]
                    set best {}; set bc -1
                    foreach m [lsort [dict keys $refs]] {
                        if {[string first "$base." $m] == 0 && [regexp {^[tn]\d+$} [string range $m [string length "$base."] end]]} {
                            if {[dict get $refs $m] > $bc} { set best $m; set bc [dict get $refs $m] }
                        }
                    }
                    if {$best eq ""} {
                        dict set map $n $n
                        lappend floating $n
                    } else {
                        dict set map $n $best
                    }
                }
            }
            lappend new [dict get $map $n]
        }
        lappend caps [list {*}$new [lindex $toks 3]]
    }
    # in a fixed order (by nodes, then value), named in that order: the merged part of the
    # netlist does not follow the order Magic wrote the C-only netlist in
    set caps [lmap c [lsort -dictionary $caps] { string cat "Cx[incr k] " [join $c] }]
    # insert the capacitors before .ends
    set out {}
    foreach l $body {
        if {[string tolower [lindex [regexp -all -inline {\S+} $l] 0]] eq ".ends"} {
            lappend out "* capacitors of the C-only extraction (see flow/extract.tcl)"
            lappend out {*}$caps
        }
        lappend out $l
    }
    return [list [join $out \n] $cmagic [lsort -unique $floating]]
}

proc ext::magic_script {gds top flat dir {flatcells {}} {style ngspice()}} {
    set fl [hovrat::magic_flatglob $flatcells]
    return [string map [list @GDS@ $gds @TOP@ $top @FLAT@ $flat @DIR@ $dir @FLATGLOB@ $fl @STYLE@ $style] {
crashbackups stop
@FLATGLOB@gds read @GDS@
if {[lsearch [cellname list allcells] @TOP@] < 0} {
    puts "EXTRACT-ERROR: no cell @TOP@ in @GDS@"
    quit -noprompt
}
load @TOP@
select top cell
flatten -nolabels -dotoplabels @FLAT@
load @FLAT@
cellname delete @TOP@
select top cell
cd @DIR@
extract style @STYLE@
extract do resistance
extract all
set fh [open @DIR@/@FLAT@.ext]
set bad {}
foreach line [split [read $fh] \n] {
    set v 0
    if {![regexp {^cap "[^"]*" "[^"]*" (\S+)} $line -> v]} { regexp {^node "[^"]*" \S+ (\S+)} $line -> v }
    if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v] || $v < 0} {
        lappend bad [string range $line 0 80]
    }
}
close $fh
if {[llength $bad]} {
    puts "EXTRACT-ERROR: Magic computed [llength $bad] infinite, NaN or negative capacitances (shapes closer than a cap rule offset: a spacing error?); ext2spice would hang or write them: [lrange $bad 0 4]"
    quit -noprompt
}
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o @DIR@/magic_c.spice
ext2spice extresist on
ext2spice -o @DIR@/magic_rc.spice
puts "EXTRACT-DONE"
quit -noprompt
}]
}

# One Magic extraction of the GDS at an RC corner (style hovrat::rc_style) in its own
# folder mdir (emptied of an earlier run's outputs): writes magic_c.spice and
# magic_rc.spice there; returns the log text. An error names the log: Magic's own
# EXTRACT-ERROR, an unfinished run, or a style Magic did not take (it keeps the old one).
proc ext::magic_extract {input top flat mdir flatcells rc kit} {
    file mkdir $mdir
    foreach f [glob -nocomplain -directory $mdir *.ext *.spice *.sim *.nodes] { file delete $f }
    set style [hovrat::rc_style $rc]
    # staged (hovrat::magic_batch): the GDS as layout.gds in Magic's own folder, every path
    # relative to it, so that the same GDS gives the same network
    set mlog [file join $mdir magic.log]
    set mfail [catch {hovrat::magic_batch $mdir \
        [magic_script layout.gds $top $flat . $flatcells $style] [list layout.gds $input]} mrc]
    if {$mfail} {
        if {[regexp {^(missing tool|missing file|nokit)} $mrc]} { error $mrc }
        error "magic: $mrc; see $mlog"
    }
    set fh [open $mlog]; set mtxt [read $fh]; close $fh
    if {[regexp {EXTRACT-ERROR: ([^\n]*)} $mtxt -> m]} { error [string map [list layout.gds $input] $m] }
    if {[string first "Extraction style is now \"$style\"" $mtxt] < 0} {
        error "magic did not take extract style $style (RC corner $rc); see $mlog"
    }
    if {![string match *EXTRACT-DONE* $mtxt] || ![file exists [file join $mdir magic_rc.spice]]} {
        error "magic did not finish (exit $mrc); see $mlog"
    }
    return $mtxt
}

# The RC corners the kit's extraction tech offers: the variants of its style ngspice
# (nom for ngspice()); an RC corner it lacks is bad input naming the file.
proc ext::kit_rc_corners {kit corners} {
    set tf [file join $kit libs.tech magic ihp-sg13g2-extract.tech]
    if {[catch {open $tf} fh]} { error "bad input: $tf: not readable (the kit's Magic extraction tech)" }
    set t [read $fh]; close $fh
    if {![regexp -line {^\s*style\s+ngspice\s+variants\s+(\S+)} $t -> vs]} {
        error "bad input: $tf: no line 'style ngspice variants ...'"
    }
    set have {}
    foreach v [split $vs ,] {
        set v [string trim $v ()]
        lappend have [expr {$v eq "" ? "nom" : $v}]
    }
    foreach c $corners {
        if {$c ni $have || $c eq "lvs"} {
            error "bad input: RC corner $c (spec conditions rc_pairs, rc_res_pairs, mc_rc_corner): $tf offers style ngspice variants {$have}"
        }
    }
}

# Did RC corner rc take effect: its total wire R (figure r_total_<rc>) and capacitance
# (ccap_total_<rc>) against nom's (r_total, ccap_total), the way its name says (hr/lr:
# R above/below, hc/lc: C above/below). Returns the disagreements (empty: it did).
proc ext::rc_moved {rc fig} {
    set bad {}
    foreach {pos key} {0 r_total 2 ccap_total} {
        set hl [string index $rc $pos]
        set a [dict get $fig $key]; set b [dict get $fig ${key}_$rc]
        if {($hl eq "h" && !($b > $a)) || ($hl eq "l" && !($b < $a))} {
            lappend bad [list $rc $key $b nom $a]
        }
    }
    return $bad
}

# Write and run the cell's verification bench (cell.tcl extract deck: tokens @LIB@ (the
# kit's cornerMOShv.lib), @RESLIB@ (cornerRES.lib), @NET@ (the netlist); `RES key value`
# lines) on one netlist; returns dict key -> value.
proc ext::bench {dir netfile kit tag} {
    variable cell; variable decl
    hovrat::spice_rundir $dir
    set lib [file join $kit libs.tech ngspice models cornerMOShv.lib]
    set reslib [file join $kit libs.tech ngspice models cornerRES.lib]
    set tpl [file join [dict get $decl dir] [dict get $decl extract deck]]
    if {![file readable $tpl]} { error "bad input: $tpl: the extraction check deck of $cell is missing" }
    set fh [open $tpl]; set text [read $fh]; close $fh
    set cir [file join $dir $tag.cir]
    hovrat::write_file $cir [string map [list @LIB@ $lib @RESLIB@ $reslib @NET@ $netfile] $text]
    set log [file join $dir $tag.log]
    set pwd [pwd]
    cd $dir
    set rc [catch {hovrat::run $log ngspice -b $tag.cir} ec]
    cd $pwd
    if {$rc} { error "ngspice: $ec; see $log" }
    set fh [open $log]; set txt [read $fh]; close $fh
    set res {}
    foreach l [split $txt \n] {
        if {[regexp {^RES (\w+) (\S+)} $l -> k v]} { dict set res $k $v }
    }
    set keys {}
    dict for {name spec} [dict get $decl extract figures] { lappend keys [lindex $spec 0] }
    if {[dict exists $decl extract record]} {
        dict for {name key} [dict get $decl extract record] { lappend keys $key }
    }
    foreach k $keys {
        if {![dict exists $res $k] || ![string is double -strict [dict get $res $k]]} {
            error "$log: ngspice gave no $k (exit $ec); see the log"
        }
    }
    return $res
}

# Check one netlist text (subckt <cell>) against the schematic: pins, devices (model,
# W, L), pre_layout=0, and the DC bench. Adds figures/detail with suffix tag; returns ok.
proc ext::check_netlist {text sch tag figvar detvar} {
    upvar 1 $figvar fig $detvar det
    variable cell
    set ok 1
    set s [summary $text $cell]
    if {![llength [dict get $s pins]] && ![llength [dict get $s devices]]} {
        dict lappend det no_subckt_$tag $cell
        return 0
    }
    set missing {}
    foreach p [dict get $sch pins] { if {$p ni [dict get $s pins]} { lappend missing $p } }
    if {[dict get $s pins] ne [dict get $sch pins]} {
        set ok 0
        dict set det pins_$tag [list want [dict get $sch pins] got [dict get $s pins] missing $missing]
    }
    set ks [devkeys [dict get $sch devices]]
    set kl [devkeys [dict get $s devices]]
    if {$ks ne $kl} {
        set ok 0
        set cs {}; set cl {}; set d1 {}
        foreach k $ks { dict incr cs $k }
        foreach k $kl { dict incr cl $k }
        foreach k [lsort -unique [concat $ks $kl]] {
            set a [expr {[dict exists $cs $k] ? [dict get $cs $k] : 0}]
            set b [expr {[dict exists $cl $k] ? [dict get $cl $k] : 0}]
            if {$a != $b} { lappend d1 [list $k schematic $a layout $b] }
        }
        dict set det devices_differ_$tag $d1
    }
    # MOS: pre_layout=0; kit resistors: postsim=1 (the parasitics come from the layout)
    foreach d [dict get $s devices] {
        set model [lindex $d 1]
        set p [lindex $d 7]
        if {[is_mos $model] && (![dict exists $p pre_layout] || [dict get $p pre_layout] ne "0")} {
            set ok 0; dict lappend det no_pre_layout_0_$tag [lindex $d 0]
        }
        if {[is_res $model] && (![dict exists $p postsim] || [dict get $p postsim] ne "1")} {
            set ok 0; dict lappend det no_postsim_1_$tag [lindex $d 0]
        }
    }
    foreach l [lines $text] {
        if {[regexp -nocase {^\s*\.(lib|include|inc)\s} $l]} { set ok 0; dict lappend det includes_models_$tag $l }
    }
    return [list $ok $s]
}

# The DC comparison of an RC netlist file with the schematic (both in the same bench).
proc ext::dc_check {outdir kit schfile netfile sz figvar detvar} {
    upvar 1 $figvar fig $detvar det
    variable tol_rel; variable decl
    set ok 1
    set vdir [file join $outdir verify]
    set rs [bench $vdir $schfile $kit sch]
    set rr [bench $vdir $netfile $kit rc]
    # each declared figure: R+C against the schematic within its tolerance (default
    # tol_rel), and within 10 % of its nominal value (factor x sizing value: a wrong mirror
    # or swapped switch fails)
    foreach {name key nominal tol} [figure_specs] {
        set a [dict get $rs $key]; set b [dict get $rr $key]
        set rel [expr {$a != 0 ? ($b - $a) / $a : 1.0}]
        dict set fig ${name}_sch [format %.6g $a]
        dict set fig ${name}_rc [format %.6g $b]
        dict set fig ${name}_rel [format %.3g $rel]
        if {abs($rel) > $tol} { set ok 0; dict lappend det dc_mismatch [list $name rel [format %.3g $rel] limit $tol] }
        lassign $nominal factor szkey
        set want [expr {$factor * [dict get $sz $szkey]}]
        if {abs($b / $want - 1.0) > 0.10} { set ok 0; dict lappend det dc_off_nominal [list $name $b want $want] }
    }
    if {[dict exists $decl extract record]} {
        dict for {name key} [dict get $decl extract record] {
            dict set fig ${name}_rc [format %.4g [dict get $rr $key]]
        }
    }
    return $ok
}

# The declared figures (cell.tcl extract figures: name -> {key {factor sizing-key} ?tol?})
# as a flat list: name key {factor sizing-key} tol, tol defaulting to ext::tol_rel. A
# malformed entry is bad input naming the cell's declaration.
proc ext::figure_specs {} {
    variable decl; variable cell; variable tol_rel
    set f cells/$cell/cell.tcl
    set figs [dict get $decl extract figures]
    if {[llength $figs] % 2} { error "bad input: $f: extract figures must be pairs: name {key nominal ?tol?}" }
    set out {}
    dict for {name spec} $figs {
        if {[llength $spec] ni {2 3}} {
            error "bad input: $f: extract figure $name: want {key {factor sizing-key} ?tol?}, got {$spec}"
        }
        lassign $spec key nominal tol
        if {[llength $nominal] != 2 || ![string is double -strict [lindex $nominal 0]]} {
            error "bad input: $f: extract figure $name: nominal {$nominal} is not {factor sizing-key}"
        }
        if {[llength $spec] == 2} {
            set tol $tol_rel
        } elseif {![string is double -strict $tol] || $tol <= 0 || $tol >= 1} {
            error "bad input: $f: extract figure $name: tolerance '$tol' is not a relative number in (0, 1)"
        }
        lappend out $name $key $nominal $tol
    }
    return $out
}

proc ext::schematic {outdir kit} {
    variable cell
    set sz [hovrat::cell_sizing $cell $kit]
    set src [file join [hovrat::root] cells $cell $cell.sp]
    set schtext [hovrat::netlist $src $sz sim]
    set schfile [hovrat::write_file [file join $outdir verify $cell.sch.spice] $schtext\n]
    return [list $sz $schfile [summary $schtext $cell]]
}

proc ext::main {argv} {
    variable cell
    variable decl
    set t0 [clock milliseconds]
    set verify_only 0
    if {[lindex $argv 0] eq "-verify"} { set verify_only 1; set argv [lrange $argv 1 end] }
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/extract.tcl <gds> <outdir> <cell>"
        puts stderr "       tclsh flow/extract.tcl -verify <rc.spice> <outdir> <cell>"
        return 2
    }
    lassign $argv input outdir cell
    set top $cell
    set input [file normalize $input]
    set outdir [file normalize $outdir]
    set variant [expr {$verify_only ? "verify" : [file tail [file dirname $input]]}]
    set res [dict create step extract variant $variant]
    set fig {}
    set det {}
    set rc [catch {
        set decl [hovrat::cell $cell]
        if {![dict exists $decl extract deck] || ![dict exists $decl extract figures]} {
            error "bad input: cells/$cell/cell.tcl declares no extract deck and figures"
        }
        figure_specs
        set kit [hovrat::kitdir]
        hovrat::need_tool ngspice
        if {![file exists $input]} { error "missing file: $input (has the [expr {$verify_only ? {extract} : {layout}}] step run?)" }
        file mkdir $outdir
        lassign [schematic $outdir $kit] sz schfile sch
        dict set fig devices_schematic [llength [dict get $sch devices]]
        set ok 1
        if {$verify_only} {
            set fh [open $input]; set text [read $fh]; close $fh
            lassign [check_netlist $text $sch rc fig det] okn s
            set ok [expr {$ok && $okn}]
            dict set fig devices [llength [dict get $s devices]]
            dict set fig rc_elements [expr {[dict get $s r] + [dict get $s c]}]
            dict set fig ccap_total [format %.4g [dict get $s ctot]]
            set rcfile $input
        } else {
            hovrat::need_tool magic
            set flat ${top}_flat
            set flatcells [hovrat::flat_on_read $input $top]
            if {[llength $flatcells]} { dict set det flat_on_input $flatcells }
            set pins [dict get $sch pins]
            # one extraction per RC corner the cell's post-layout runs take (nom first:
            # the one the DC check below verifies); every corner's netlists are checked
            # alike, and each must have moved from nom the way its name says
            set rccorners [hovrat::rc_corners_needed $cell]
            kit_rc_corners $kit $rccorners
            # no netlist of an earlier run may look current after this one failed
            foreach f [glob -nocomplain -directory $outdir $cell.rc.spice $cell.rc_*.spice $cell.c.spice $cell.c_*.spice] {
                file delete $f
            }
            set rcnets {}
            foreach rcc $rccorners {
                set sfx [expr {$rcc eq "nom" ? "" : "_$rcc"}]
                set mdir [file join $outdir magic$sfx]
                set mtxt [magic_extract $input $top $flat $mdir $flatcells $rcc $kit]
                if {[regexp {: (\d+) warnings} $mtxt -> nw]} { dict set fig magic_ext_warnings$sfx $nw } else { dict set fig magic_ext_warnings$sfx 0 }
                set rcout [hovrat::rc_netlist $outdir $cell $rcc]
                dict set rcnets $rcc $rcout
                foreach {tag mf of} [list rc magic_rc.spice $rcout c magic_c.spice [file join $outdir $cell.c$sfx.spice]] {
                    set fh [open [file join $mdir $mf]]; set mt [read $fh]; close $fh
                    set magic_text $mt
                    if {$tag eq "rc"} {
                        set fh [open [file join $mdir magic_c.spice]]; set ct [read $fh]; close $fh
                        lassign [merge_caps $mt $ct] mt cmagic floating
                        dict set fig ccap_total_magic_rc$sfx [format %.4g $cmagic]
                        if {[llength $floating]} { dict set det cap_only_nodes$sfx $floating }
                    }
                    lassign [rewrite $mt $flat $pins [file join $mdir $mf] $rcc] text missing extra magpins
                    hovrat::write_file $of $text\n
                    if {[llength $missing]} { set ok 0; dict set det pins_missing_$tag$sfx $missing }
                    if {[llength $extra]} { dict set det ports_not_in_schematic_$tag$sfx $extra }
                    lassign [check_netlist $text $sch $tag$sfx fig det] okn s
                    set ok [expr {$ok && $okn}]
                    if {$tag eq "rc"} {
                        dict set fig devices$sfx [llength [dict get $s devices]]
                        dict set fig rc_elements$sfx [expr {[dict get $s r] + [dict get $s c]}]
                        dict set fig r_elements$sfx [dict get $s r]
                        dict set fig c_elements$sfx [dict get $s c]
                        dict set fig ccap_total$sfx [format %.4g [dict get $s ctot]]
                        dict set fig r_total$sfx [format %.6g [dict get $s rtot]]
                        # the wiring resistance the benches get is Magic's, element for element
                        lassign [r_held $text $cell $magic_text $flat] mn ms why
                        dict set fig r_elements_magic$sfx $mn
                        dict set fig r_total_magic$sfx $ms
                        if {$why ne ""} { set ok 0; dict set det r_not_magic$sfx "[file tail $of]: $why" }
                    } else {
                        dict set fig c_only_elements$sfx [dict get $s c]
                        dict set fig c_only_ccap_total$sfx [format %.4g [dict get $s ctot]]
                    }
                }
                if {$rcc ne "nom"} {
                    foreach m [rc_moved $rcc $fig] { set ok 0; dict lappend det rc_corner_not_applied $m }
                }
            }
            set rcfile [hovrat::rc_netlist $outdir $cell nom]
        }
        set okdc [dc_check $outdir $kit $schfile $rcfile $sz fig det]
        set verdict [expr {$ok && $okdc ? "pass" : "fail"}]
    } msg]
    if {$rc} {
        # a missing tool, kit or input stops the build (exit 2); anything else went wrong
        # because of the layout (Magic's extraction error, a netlist ngspice cannot run,
        # no subckt): a failed gate, recorded like DRC, LVS and geometry (exit 1)
        set stop [regexp {^(nokit|missing tool|missing file|bad input)} $msg]
        dict set res verdict fail
        dict set res seconds [hovrat::since $t0]
        dict set fig verified 0
        dict set res figures $fig
        dict set res detail [concat [list error $msg input $input] $det]
        catch {hovrat::write_result [file join $outdir result.tcl] $res}
        if {$stop} {
            puts stderr "extract: error: $msg"
            return 2
        }
        puts stderr "extract $variant: fail: $msg"
        return 1
    }
    dict set fig verified [expr {$verdict eq "pass"}]
    dict set res verdict $verdict
    dict set res seconds [hovrat::since $t0]
    # the model sections and temperature the R+C run loaded, read back from its deck
    # and its voltage sources (name and dc value: the supplies and held nodes it ran)
    set corners {}; set temps {}; set vsrc {}
    if {![catch {open [file join $outdir verify rc.cir]} fh]} {
        foreach l [split [read $fh] \n] {
            if {[regexp -nocase {^\s*\.lib\s+\S+\s+(\S+)} $l -> sec]} { lappend corners $sec }
            if {[regexp -nocase {^\s*\.temp\s+(\S+)} $l -> tv]} { lappend temps $tv }
            if {[regexp -nocase {^\s*(v\w*)\s+\S+\s+\S+\s+(?:dc\s+)?([-+0-9.eE]+[a-zA-Z]*)\s*$} $l -> vn vv]} {
                lappend vsrc [string toupper $vn] $vv
            }
        }
        close $fh
    }
    if {![llength $corners]} { set corners mos_tt }
    if {![llength $temps]} { set temps 27 }
    dict set res conditions [dict create corners $corners temps $temps supplies $vsrc]
    if {!$verify_only} { dict set res conditions rc_corners [dict keys $rcnets] }
    dict set res figures $fig
    set d [list input $input netlist $rcfile pre_layout 0 substrate_node VSS]
    if {!$verify_only} { lappend d c_netlist [file join $outdir $cell.c.spice] rc_netlists $rcnets }
    dict set res detail [concat $d $det]
    hovrat::write_result [file join $outdir result.tcl] $res
    puts "extract $variant: $verdict ($fig) [dict get $res seconds] s"
    if {[llength $det]} { puts "  detail: $det" }
    return [expr {$verdict eq "pass" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ext::main $argv]
}
