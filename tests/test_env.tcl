# cells: none
# test_env.tcl: bad input gets a clear error, and nothing already computed is lost.
#  - no kit (PDK_ROOT unset, an empty folder, a folder that is not there) or another kit
#    at $PDK_ROOT/ihp-sg13g2: a line starting `nokit:` and exit 2 from the env check, the
#    netlist and the benches, and from the entry points `make`, `make test` and `.ci/run`
#    before any flow step (their build folder is never made)
#  - a missing tool is named
#  - a malformed source netlist names the file and line
#  - result files written before the failures are untouched
source [file join [file dirname [info script]] .. lib hovrat.tcl]
source [file join [file dirname [info script]] testlib.tcl]
set root [hovrat::root]
cd $root

# what was computed before: every result file and its modification time
set before {}
foreach f [glob -nocomplain -types f build/usrc_mini/*/*/result.tcl build/usrc_mini/sim/*/*/result.tcl] {
    dict set before $f [file mtime $f]
}

# ---- no kit, or another kit: PDK_ROOT unset, an empty folder, no folder at all, and
# $PDK_ROOT/ihp-sg13g2 pointing at a kit folder of another name (nokit) holding files of
# its own but not the IHP kit's
set kits [file join $root build tests kits]
file delete -force $kits
file mkdir [file join $kits empty] [file join $kits other nokit libs.tech ngspice models]
hovrat::write_file [file join $kits other nokit libs.tech ngspice models models.lib] "* nokit\n"
file link -symbolic [file join $kits other ihp-sg13g2] nokit
set nokits [dict create unset {env -u PDK_ROOT} empty [list env PDK_ROOT=[file join $kits empty]] \
    missing {env PDK_ROOT=/nonexistent-kit-root} other [list env PDK_ROOT=[file join $kits other]]]
dict for {tag pre} $nokits {
    set r [run_tcl $pre flow/env.tcl]
    check "nokit_env:$tag" {[dict get $r rc] == 2 && [regexp -line {^nokit: } [dict get $r out]]} [dict get $r out]
    set r [run_tcl $pre flow/netlist.tcl usrc_mini build/tests/nokit-netlist]
    check "nokit_netlist:$tag" {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} [dict get $r out]
    if {[file exists flow/sim.tcl]} {
        set r [run_tcl $pre flow/sim.tcl usrc_mini dc schematic ci -out build/tests/nokit-sim]
        check "nokit_sim:$tag" {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} [dict get $r out]
    }
}
check nokit_left_no_netlist {![file exists build/tests/nokit-netlist/usrc_mini.cdl]} "a netlist was written without a kit"
# the entry points (README): `make`, `make test`, `.ci/run` stop before any flow step
# with a line starting `nokit:` and exit 2; each is given a build folder of its own (make
# BUILD=..., read from the environment by the Makefile under .ci/run) that must never
# appear. MAKEFLAGS of an enclosing make is dropped so that BUILD is this one.
proc entry_point {pre cmd} {
    set pre [linsert $pre 1 -u MAKEFLAGS -u MFLAGS -u MAKELEVEL]
    set rc [catch {exec {*}$pre {*}$cmd < /dev/null 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $rc $out]
}
dict for {tag pre} $nokits {
    if {$tag eq "missing"} continue
    foreach {ep cmd} {make {make -C . BUILD=@ all} make_test {make -C . BUILD=@ test} ci {env BUILD=@ bash .ci/run}} {
        set b [file join $kits build-$tag-$ep]
        lassign [entry_point $pre [string map [list @ $b] $cmd]] rc out
        check "nokit_entry:$ep:$tag" {$rc == 2 && [regexp -line {^nokit: } $out]} "exit $rc: [string range $out end-600 end]"
        check "nokit_entry_no_step:$ep:$tag" {![file exists $b]} "$b was made: a flow step ran"
    }
}

# ---- a missing tool is named: PATH holding tclsh alone
set bin [file join $root build tests onlytcl]
file mkdir $bin
file delete -force [file join $bin tclsh]
file link -symbolic [file join $bin tclsh] [lindex [auto_execok tclsh] 0]
set r [run_tcl [list env PATH=$bin] flow/env.tcl]
foreach t {magic netgen klayout ngspice setarch gnuplot patch} {
    check "missing_tool_named:$t" {[dict get $r rc] == 2 && [regexp -line "^missing tool: $t " [dict get $r out]]} \
        [dict get $r out]
}
set r [run_tcl [list env PYTHON_EXE=] flow/env.tcl]
check missing_python_named {[dict get $r rc] == 2 && [regexp -line {^missing tool: PYTHON_EXE} [dict get $r out]]} [dict get $r out]
if {[file exists flow/sim.tcl]} {
    set r [run_tcl [list env PATH=$bin] flow/sim.tcl usrc_mini dc schematic ci -out build/tests/notool-sim]
    check missing_tool_sim {[dict get $r rc] == 2 && [string match "*ngspice*" [dict get $r out]]} [dict get $r out]
}

# ---- malformed source netlists name the file and line
set good [file join $root cells usrc_mini usrc_mini.sp]
set fh [open $good]; set lines [split [read $fh] \n]; close $fh
set i [lsearch -regexp $lines {^XMA1 }]
source [file join $root cells usrc_mini sizing.tcl]
set sz [usrc_mini::sizing [hovrat::kitdir]]
# the cases: tests/cases/netlist_bad.tcl (a replacement for the XMA1 line each); the
# changed netlists are written to build/tests/cases/ at run time, never committed
source [file join $root tests cases netlist_bad.tcl]
foreach {name newline want} $netlist_bad {
    set f [file join $root build tests cases netlist_bad_$name.sp]
    hovrat::write_file $f [join [lreplace $lines $i $i $newline] \n]
    set rc [catch {hovrat::netlist $f $sz sim} msg]
    set ln [expr {$i + 1}]
    check "netlist_malformed:$name" {$rc && [string match "*netlist_bad_$name.sp:$ln:*$want*" $msg]} $msg
}
# the two forms of the good netlist agree device by device, and every device line is the
# one the sizing dict gives (expected lines built from the source netlist's own @names and
# the sizing values with the writer's formatting, hovrat::mos_lines: no width written here)
set sim [hovrat::netlist $good $sz sim]
set cdl [hovrat::netlist $good $sz cdl]
set ndev 0
set bad {}
foreach line $lines {
    if {![regexp {^(X\S+)\s+(.*?)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> inst nodes model params]} continue
    incr ndev
    set p {}
    foreach kv $params {
        lassign [split $kv =] k v
        if {[regexp {^@(\w+)$} $v -> ref]} { set v [dict get $sz $ref] }
        dict set p $k $v
    }
    lassign [hovrat::mos_lines $inst $nodes $model [dict get $p w] [dict get $p l] \
        [dict get $p ng] [dict get $p m]] want_sim want_cdl
    if {[lsearch -exact [split $sim \n] $want_sim] < 0} { lappend bad "sim: $want_sim" }
    if {[lsearch -exact [split $cdl \n] $want_cdl] < 0} { lappend bad "cdl: $want_cdl" }
}
set ns [regexp -all -line {^X\S+ .* sg13_hv_nmos } $sim]
set nc [regexp -all -line {^M\S+ .* sg13_hv_nmos } $cdl]
check netlist_forms_same_devices {$ns == $nc && $ns == $ndev && $ndev > 0} "sim $ns, cdl $nc, source $ndev devices"
check netlist_sizes_from_sizing {[llength $bad] == 0} "lines not written: [lrange $bad 0 3]"
# proof: a resize in the sizing dict moves the netlist with it (still passes), a netlist
# drifting from the sizing (one device written at another width) is caught
set sz2 [dict replace $sz w_s [expr {[dict get $sz w_s] + 0.35}]]
set sim2 [hovrat::netlist $good $sz2 sim]
set want2 [lindex [hovrat::mos_lines XMA1 {NA UMIRR VSS VSS} sg13_hv_nmos [dict get $sz2 w_s] [dict get $sz2 l_s]] 0]
check netlist_resize_follows {[lsearch -exact [split $sim2 \n] $want2] >= 0} "resized: no line '$want2'"
set drift [hovrat::netlist $good $sz sim [dict create XMA1 [dict create w [expr {[dict get $sz w_s] + 0.01}]]]]
set want [lindex [hovrat::mos_lines XMA1 {NA UMIRR VSS VSS} sg13_hv_nmos [dict get $sz w_s] [dict get $sz l_s]] 0]
check netlist_drift_caught {[lsearch -exact [split $drift \n] $want] < 0} "a 10 nm drift still gives '$want'"
# an override (planted fault) changes exactly one device
set wide [hovrat::netlist $good $sz sim [dict create XMA1 [dict create w [expr {1.1 * [dict get $sz w_s]}]]]]
set diff 0
foreach a [split $sim \n] b [split $wide \n] { if {$a ne $b} { incr diff } }
check netlist_override_one_line {$diff == 1} "$diff lines differ"

# ---- nothing already computed was lost
set lost {}
dict for {f t} $before {
    if {![file exists $f] || [file mtime $f] != $t} { lappend lost $f }
}
check nothing_lost {[llength $lost] == 0} "changed or gone: $lost"
done
