# env.tcl: is this machine fit to run the flow? Prints a line for each thing missing and
# exits 2 (an error: missing kit or tool, as every step of the flow).
#   tclsh flow/env.tcl
# Checks the kit ($PDK_ROOT/ihp-sg13g2: a line starting `nokit:` when PDK_ROOT is unset or
# the folder is absent or not the IHP kit), the tools (magic, setarch for its repeatable
# runs (hovrat::magic_batch), netgen, klayout, ngspice; gnuplot for the datasheet plots,
# flow/plot.tcl; patch for the planted layout faults, tests/plant_layout.tcl) and
# $PYTHON_EXE with the klayout module (lines starting `missing tool:`).
# `make`, `make test` and `.ci/run` call it first.
source [file join [file dirname [info script]] .. lib hovrat.tcl]
set bad {}
if {[catch {hovrat::kitdir} msg]} { lappend bad $msg }
foreach t {magic setarch netgen klayout ngspice gnuplot patch} {
    if {[catch {hovrat::need_tool $t} msg]} { lappend bad $msg }
}
if {[catch {hovrat::python_exe} py]} {
    lappend bad $py
} elseif {[catch {exec $py -c "import klayout.db" 2>@1} msg]} {
    lappend bad "missing tool: PYTHON_EXE=$py has no klayout module ($msg)"
}
if {[llength $bad]} {
    foreach b $bad { puts stderr $b }
    exit 2
}
puts "env: kit [hovrat::kitdir]; magic, setarch, netgen, klayout, ngspice, gnuplot, patch and \$PYTHON_EXE (klayout) found"
