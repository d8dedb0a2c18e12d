# test_env.tcl: bad input gets a clear error, and nothing already computed is lost.
#  - an unknown or missing kit: `nokit`, clean failure (env check, netlist, benches, make)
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

# ---- unknown kit: a folder that is not the IHP kit, and no folder at all
set fake [file join $root build tests fakekit]
file mkdir [file join $fake ihp-sg13g2 libs.tech]
foreach pdk [list $fake /nonexistent-kit-root] {
    set tag [expr {$pdk eq $fake ? "unknown" : "missing"}]
    set r [run_tcl [list env PDK_ROOT=$pdk] flow/env.tcl]
    check "nokit_env:$tag" {[dict get $r rc] == 1 && [string match "*nokit*" [dict get $r out]]} [dict get $r out]
    set r [run_tcl [list env PDK_ROOT=$pdk] flow/netlist.tcl usrc_mini build/tests/nokit-netlist]
    check "nokit_netlist:$tag" {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} [dict get $r out]
    if {[file exists flow/sim.tcl]} {
        set r [run_tcl [list env PDK_ROOT=$pdk] flow/sim.tcl usrc_mini dc schematic ci -out build/tests/nokit-sim]
        check "nokit_sim:$tag" {[dict get $r rc] == 2 && [string match "*nokit*" [dict get $r out]]} [dict get $r out]
    }
}
set rc [catch {exec env PDK_ROOT=/nonexistent-kit-root make -s -C $root env < /dev/null 2>@1} out]
check nokit_make {$rc && [string match "*nokit*" $out]} $out
check nokit_left_no_netlist {![file exists build/tests/nokit-netlist/usrc_mini.cdl]} "a netlist was written without a kit"

# ---- a missing tool is named: PATH holding tclsh alone
set bin [file join $root build tests onlytcl]
file mkdir $bin
file delete -force [file join $bin tclsh]
file link -symbolic [file join $bin tclsh] [lindex [auto_execok tclsh] 0]
set r [run_tcl [list env PATH=$bin] flow/env.tcl]
foreach t {magic netgen klayout ngspice} {
    check "missing_tool_named:$t" {[dict get $r rc] == 1 && [string match "*missing tool: $t*" [dict get $r out]]} \
        [dict get $r out]
}
set r [run_tcl [list env PYTHON_EXE=] flow/env.tcl]
check missing_python_named {[dict get $r rc] == 1 && [string match "*PYTHON_EXE*" [dict get $r out]]} [dict get $r out]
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
