namespace eval cusvern::runner {
    # lines of a log that void its run
    variable error_patterns {
        {^\s*(error|fatal)\M}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {unable to (open|find)}
        {could not (find|open|load)}
        {cannot (open|find)}
        {undefined (parameter|subckt)}
        {unknown (model|subckt)}
        {too (few|many) parameters}
        {is not available or has zero length}
        {\mfailed\M}
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # With resume set, a folder that holds the same deck and a finished run
    # with exit status 0 is kept, and the pool does not run it again.
    variable resume 0
    variable kept
    array set kept {}
}

proc cusvern::runner::fail {message} {
    return -code error -errorcode {CUSVERN RUN} $message
}

proc cusvern::runner::kit_dir {kit} {
    global env
    return [file join $env(PDK_ROOT) $kit libs.tech ngspice]
}

# A fresh run folder with its deck and the kit's start-up file, limited to
# one thread. Returns the manifest line for it.
proc cusvern::runner::job {folder deck kit} {
    variable resume
    variable kept
    if {$resume && [finished $folder $deck]} {
        set kept([file normalize $folder]) 1
        return [list $folder [command $kit]]
    }
    unset -nocomplain kept([file normalize $folder])
    file delete -force $folder
    file mkdir $folder

    set file [open [file join $folder deck.sp] w]
    puts -nonewline $file $deck
    close $file

    set source [open [file join [kit_dir $kit] .spiceinit]]
    set init [::read $source]
    close $source
    set file [open [file join $folder .spiceinit] w]
    puts $file $init
    puts $file "set num_threads=1"
    close $file

    return [list $folder [command $kit]]
}

# A folder whose deck is the one given, whose run ended with status 0 and
# whose included netlists are older than its exit status.
proc cusvern::runner::finished {folder deck} {
    foreach name {deck.sp status run.log} {
        if {![file isfile [file join $folder $name]]} {
            return 0
        }
    }
    set file [open [file join $folder deck.sp]]
    set old [::read $file]
    close $file
    set file [open [file join $folder status]]
    set status [string trim [::read $file]]
    close $file
    if {$old ne $deck || $status ne "0"} {
        return 0
    }
    # a netlist that the deck includes must not have changed since the run
    set ended [file mtime [file join $folder status]]
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)} $deck] {
        if {![file isfile $path] || [file mtime $path] > $ended} {
            return 0
        }
    }
    return 1
}

# The shell command of one run, from inside its folder. It leaves the exit
# code in a file, so a run by GNU Parallel or a job array reads the same.
proc cusvern::runner::command {kit} {
    return "env PDK=$kit OMP_NUM_THREADS=1 ngspice -b deck.sp >run.log 2>&1; echo \$? >status"
}

proc cusvern::runner::write_manifest {path jobs} {
    set file [open $path w]
    foreach job $jobs {
        lassign $job folder command
        if {[string match "*\t*" $folder] || [string match "*\n*" $folder]} {
            fail "run folder '$folder' holds a tab or a newline"
        }
        puts $file "$folder\t$command"
    }
    close $file
}

proc cusvern::runner::read_manifest {path} {
    if {![file isfile $path]} {
        fail "no manifest at $path"
    }
    set file [open $path]
    set jobs {}
    set number 0
    foreach line [split [::read $file] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 2 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
            close $file
            fail "$path line $number is not a folder and a command split by a tab"
        }
        lappend jobs $fields
    }
    close $file
    return $jobs
}

proc cusvern::runner::cores {} {
    global env
    if {[info exists env(CUSVERN_WORKERS)]} {
        set count $env(CUSVERN_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            fail "CUSVERN_WORKERS is '$count', not a count of at least 1"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Runs every job of a manifest, one worker a core, and prints the count of
# finished jobs as they end. Returns the number of jobs.
proc cusvern::runner::pool {manifest {workers 0} {label jobs}} {
    variable state

    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    variable kept
    set jobs {}
    set skipped 0
    foreach job [read_manifest $manifest] {
        if {[info exists kept([file normalize [lindex $job 0]])]} {
            incr skipped
        } else {
            lappend jobs $job
        }
    }
    if {$skipped > 0} {
        puts "  $label: $skipped of [expr {$skipped + [llength $jobs]}] kept from an earlier run"
    }
    if {$workers < 1} {
        set workers [cores]
    }
    array unset state
    set state(queue) $jobs
    set state(total) [llength $jobs]
    set state(done) 0
    set state(running) 0
    set state(label) $label

    start $workers
    while {$state(running) > 0} {
        vwait [namespace current]::state(done)
        start $workers
    }
    return $state(total)
}

proc cusvern::runner::start {workers} {
    variable state
    while {$state(running) < $workers && [llength $state(queue)] > 0} {
        set state(queue) [lassign $state(queue) job]
        lassign $job folder command
        set channel [open |[list sh -c "cd '$folder' && $command" 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::finish $channel $folder]
        incr state(running)
    }
}

proc cusvern::runner::finish {channel folder} {
    variable state
    ::read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    # close raises on a non-zero exit, but only the status file that the
    # command leaves in its folder is read as the run's outcome
    catch {close $channel}
    incr state(running) -1
    puts "  $state(label): [expr {$state(done) + 1}] of $state(total) done"
    flush stdout
    incr state(done)
}

# The figures of one finished run as a dict. A run that ended early or with a
# non-zero exit, a log with an error or a failed measure, and a missing,
# repeated or non-numeric figure are errors, so no number is read from them.
proc cusvern::runner::result {folder expected} {
    set status_path [file join $folder status]
    set log_path [file join $folder run.log]
    if {![file isfile $status_path]} {
        fail "$folder: the run left no exit status, so it did not finish"
    }
    set file [open $status_path]
    set status [string trim [::read $file]]
    close $file
    if {![file isfile $log_path]} {
        fail "$folder: no run.log"
    }
    set file [open $log_path]
    set log [::read $file]
    close $file
    if {$status ne "0"} {
        set reason "see $log_path"
        foreach line [split $log \n] {
            if {[error_line $line]} {
                set reason [string trim $line]
                break
            }
        }
        fail "$folder: ngspice exited with '$status': $reason"
    }
    return [parse $log $expected $log_path]
}

proc cusvern::runner::error_line {line} {
    variable error_patterns
    foreach pattern $error_patterns {
        if {[regexp -nocase -- $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc cusvern::runner::parse {log expected where} {
    variable number

    foreach line [split $log \n] {
        if {[error_line $line]} {
            fail "$where: [string trim $line]"
        }
    }

    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $expected} {
            continue
        }
        if {[dict exists $values $name]} {
            fail "$where: $name is printed twice"
        }
        if {![regexp $number $value]} {
            fail "$where: $name = $value is no number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            fail "$where: no line $name = value"
        }
    }
    return $values
}
