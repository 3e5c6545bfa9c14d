package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cusvern]
package require cusvern
set cases [file join $root tests cases runner]

proc text {name} {
    global cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc parsed {name expected} {
    cusvern::runner::parse [text $name] $expected $name
}

# every deck of the runner cases through the pool, in folders of their own
proc run_cases {workers} {
    global root
    set folder [file join [temporaryDirectory] runner]
    file delete -force $folder
    file mkdir $folder
    set jobs {}
    foreach name {good error measure quit missing} {
        lappend jobs [cusvern::runner::job [file join $folder $name] [text $name.sp] ihp-sg13g2]
    }
    set manifest [file join $folder cases.manifest]
    cusvern::runner::write_manifest $manifest $jobs
    cusvern::runner::pool $manifest $workers "runner cases"
    return $folder
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "fails: $result"
    }
    return $result
}

test runner-parse-clean "a clean log gives its figures" -body {
    parsed clean.txt {rise_ps level}
} -result {rise_ps 22.3543 level 1.5}

test runner-parse-error "an ngspice error line gives no number" -body {
    outcome {parsed error.txt {level}}
} -match glob -result "fails: error.txt: Error: unknown subckt*"

test runner-parse-measure "a failed measure gives no number" -body {
    outcome {parsed measure_failed.txt {rise_ps}}
} -match glob -result "fails: measure_failed.txt: Error: measure*rise_time*"

test runner-parse-missing "a missing figure line fails" -body {
    outcome {parsed missing.txt {rise_ps level}}
} -result "fails: missing.txt: no line rise_ps = value"

test runner-parse-repeated "a figure printed twice fails" -body {
    outcome {parsed repeated.txt {rise_ps level}}
} -result "fails: repeated.txt: level is printed twice"

test runner-parse-garbled "a garbled value fails" -body {
    outcome {parsed garbled.txt {rise_ps level}}
} -result "fails: garbled.txt: rise_ps = 22.35.43 is no number"

test runner-parse-nan "nan is no number" -body {
    outcome {parsed nan.txt {rise_ps}}
} -result "fails: nan.txt: rise_ps = nan is no number"

test runner-manifest "the manifest holds a folder and a command a line" -body {
    set folder [file join [temporaryDirectory] manifest]
    file delete -force $folder
    set job [cusvern::runner::job [file join $folder one] [text good.sp] ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder m] [list $job]
    set jobs [cusvern::runner::read_manifest [file join $folder m]]
    list [llength $jobs] [string match "*/manifest/one" [lindex $jobs 0 0]] [lindex $jobs 0 1]
} -result {1 1 {env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >run.log 2>&1; echo $? >status}}

test runner-manifest-garbled "a manifest line without a tab fails" -body {
    set path [file join [temporaryDirectory] garbled.manifest]
    set file [open $path w]
    puts $file "build/x ngspice -b deck.sp"
    close $file
    outcome {cusvern::runner::read_manifest $path}
} -match glob -result "fails: *garbled.manifest line 1 is not a folder and a command split by a tab"

test runner-spiceinit "every run folder loads the kit's OSDI models on one thread" -body {
    set folder [file join [temporaryDirectory] init]
    cusvern::runner::job $folder [text good.sp] ihp-sg13g2
    set file [open [file join $folder .spiceinit]]
    set init [read $file]
    close $file
    list [regexp {osdi\s+'\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/psp103.osdi'} $init] \
        [regexp -line {^set num_threads=1$} $init]
} -result {1 1}

test runner-pool "the pool runs every deck, and only the clean run gives numbers" -body {
    set folder [run_cases 2]
    set lines {}
    foreach {name expected} {
        good {rise_ps level} error {level} measure {rise_ps} quit {level} missing {rise_ps level}
    } {
        lappend lines "$name: [outcome {cusvern::runner::result [file join $folder $name] $expected}]"
    }
    join $lines \n
} -match glob -result {good: rise_ps 22.3543 level 1.5
error: fails: *error: ngspice exited with '1'*
measure: fails: *Error: measure*rise_time*
quit: fails: *quit: ngspice exited with '3'*
missing: fails: *no line rise_ps = value}

test runner-pool-order "one worker and two give the same figures" -body {
    set one [cusvern::runner::result [file join [run_cases 1] good] {rise_ps level}]
    set two [cusvern::runner::result [file join [run_cases 2] good] {rise_ps level}]
    expr {$one eq $two}
} -result 1

test runner-no-status "a run that left no exit status is not read" -body {
    set folder [file join [temporaryDirectory] unfinished]
    cusvern::runner::job $folder [text good.sp] ihp-sg13g2
    outcome {cusvern::runner::result $folder {level}}
} -match glob -result "fails: *left no exit status*"

test runner-shell-loop "a plain shell loop over the manifest gives what the pool gives" -body {
    set folder [file join [temporaryDirectory] loop]
    file delete -force $folder
    set job [cusvern::runner::job [file join $folder good] [text good.sp] ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder m] [list $job]
    exec sh -c {while IFS="	" read -r folder command; do (cd "$folder" && eval "$command"); done < "$1"} sh [file join $folder m]
    cusvern::runner::result [file join $folder good] {rise_ps level}
} -result {rise_ps 22.3543 level 1.5}

test runner-workers "a garbled worker count fails" -body {
    set env(CUSVERN_WORKERS) many
    set result [outcome {cusvern::runner::cores}]
    unset env(CUSVERN_WORKERS)
    set result
} -result "fails: CUSVERN_WORKERS is 'many', not a count of at least 1"

# resume: a finished folder with the same deck is kept, any other is run again
proc resume_case {name deck status {first ""}} {
    if {$first eq ""} {
        set first [text good.sp]
    }
    set folder [file join [temporaryDirectory] resume $name]
    file delete -force $folder
    set job [cusvern::runner::job $folder $first ihp-sg13g2]
    cusvern::runner::write_manifest [file join $folder.m] [list $job]
    cusvern::runner::pool $folder.m 1 "resume $name"
    set file [open [file join $folder status] w]
    puts $file $status
    close $file
    set file [open [file join $folder run.log] a]
    puts $file "marker = 1"
    close $file
    set cusvern::runner::resume 1
    try {
        set job [cusvern::runner::job $folder $deck ihp-sg13g2]
        cusvern::runner::write_manifest [file join $folder.m] [list $job]
        set ran [cusvern::runner::pool $folder.m 1 "resume $name"]
    } finally {
        set cusvern::runner::resume 0
    }
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    list $ran [regexp {marker = 1} $log]
}

test runner-resume-kept "with resume, a finished run of the same deck is kept" -body {
    resume_case kept [text good.sp] 0
} -result {0 1}

test runner-resume-deck "with resume, a folder with another deck runs again" -body {
    resume_case deck "[text good.sp]\n* changed\n" 0
} -result {1 0}

test runner-resume-netlist "with resume, a run whose included netlist changed since runs again" -body {
    set netlist [file join [temporaryDirectory] resume_netlist.spice]
    set file [open $netlist w]
    puts $file "* empty"
    close $file
    set deck "[text good.sp]\n.include $netlist\n"
    set kept [resume_case netlist_old $deck 0 $deck]
    file mtime $netlist [expr {[clock seconds] + 100}]
    list $kept [resume_case netlist_new $deck 0 $deck]
} -result {{0 1} {1 0}}

test runner-resume-status "with resume, a run that ended with an error runs again" -body {
    resume_case status [text good.sp] 1
} -result {1 0}

foreach name {runner manifest unfinished init loop garbled.manifest resume} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
