set root [file dirname [file dirname [file normalize [info script]]]]
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set build [file join $root build tb]
set image [file join $build tb_rb_cal.vvp]
file mkdir $build

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# compile
# The kit models print one "sorry" line per ifnone timing path, which Icarus ignores, so only
# the exit status decides.
set params [file join $root tests cases model_typical.params]
set sources [list \
    [file join $root rtl rb_biquad_model.sv] \
    [file join $root tb rb_model_params.sv] \
    [file join $root tb tb_rb_cal.sv] \
    [file join $root rtl rb_cal.sv] \
    [file join $cells sg13g2_udp.v] \
    [file join $cells sg13g2_stdcell.v]]
if {[catch {exec iverilog -g2012 -o $image -s tb_rb_cal {*}$sources 2>@1} log]} {
    puts $log
    fail "compile failed"
}
foreach line [split $log \n] {
    if {[string match -nocase "*error*" $line]} {
        puts $log
        fail "compile reported errors"
    }
}

# run
if {[catch {exec vvp -n $image +params=$params 2>@1} output]} {
    puts $output
    fail "simulation failed"
}
# the bench's own lines go to a log; only the two figures are printed
set fd [open [file join $build tb_rb_cal.log] w]
puts $fd $output
close $fd

# results
set failures ""
set unknown ""
set finished 0
foreach line [split $output \n] {
    set line [string trim $line]
    regexp {^logic failures = (\d+)$} $line -> failures
    regexp {^x_outputs = (\d+)$} $line -> unknown
    if {$line eq "ALL DONE"} {
        set finished 1
    }
}
if {!$finished} {
    puts $output
    fail "bench did not reach its end"
}
if {$failures eq "" || $unknown eq ""} {
    fail "result lines missing"
}
puts "failures = $failures"
puts "x_outputs = $unknown"

# sign-off judges the two figures, so the bench exits 0 once it has them; -strict makes any
# failure or unknown output an error, as make logic wants
if {[lindex $argv 0] eq "-strict" && ($failures != 0 || $unknown != 0)} {
    exit 1
}
exit 0
