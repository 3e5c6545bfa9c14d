namespace eval cusvern::limits {
    # kinds of TOML value that a limits file may hold
    variable value_kinds {
        {^""$}
        {^[-+]?([0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9_]+)?|inf|nan)$}
        {^0[xob][0-9A-Fa-f_]+$}
        {^(true|false)$}
        {^[0-9]{4}-[0-9]{2}-[0-9]{2}}
        {^\[.*\]$}
        {^\{.*\}$}
    }
}

# a line without its strings and comment
proc cusvern::limits::bare {line} {
    regsub -all {"(?:[^"\\]|\\.)*"|'[^']*'} $line {""} line
    regsub {#.*$} $line {} line
    return [string trim $line]
}

# The tables of a TOML limits file in order, the top-level keys first as
# table "", each as {table NAME row ROW keys {KEY {ROW VALUE} ...}}. A value
# is its text without a comment. Every line must be a header or a key with a
# value of a known kind, and no key may repeat in a table, so a damaged file
# stops its reader instead of losing an entry.
proc cusvern::limits::read {path} {
    variable value_kinds
    if {![file isfile $path]} {
        error "no limits file $path"
    }
    set name [file tail $path]
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    # statements, joining arrays that run over several lines
    set statements {}
    set open 0
    set row 0
    foreach line $lines {
        incr row
        set stripped [bare $line]
        if {$open == 0} {
            if {$stripped eq ""} continue
            set start $row
            set text $line
            set whole $stripped
        } else {
            append text \n $line
            append whole " " $stripped
        }
        set open 0
        if {[regexp {^[A-Za-z0-9_-]+\s*=} $whole]} {
            set open [expr {[regexp -all {\[} $whole] - [regexp -all {\]} $whole]}]
        }
        if {$open <= 0} {
            lappend statements $start $text $whole
            set open 0
        }
    }
    if {$open > 0} {
        error "$name line $start: an array is never closed"
    }

    set tables [list [dict create table "" row 0 keys {}]]
    foreach {start text whole} $statements {
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $whole -> table]
                || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $whole -> table]} {
            lappend tables [dict create table $table row $start keys {}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $whole -> key kind]} {
            error "$name line $start is garbled: [string trim $text]"
        }
        set known 0
        foreach pattern $value_kinds {
            if {[regexp $pattern $kind]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$name line $start is garbled: [string trim $text]"
        }
        set current [lindex $tables end]
        if {[dict exists $current keys $key]} {
            set where [expr {[dict get $current table] eq "" ? "the top table" : "one [dict get $current table]"}]
            error "$name line $start sets $key twice in $where"
        }
        regexp {=\s*(.*)$} $text -> value
        set value [string trim [regsub {\s+#[^"']*$} [string trim $value] ""]]
        dict set current keys $key [list $start $value]
        lset tables end $current
    }
    return $tables
}

# the entries of one table name, in order
proc cusvern::limits::entries {tables table} {
    lmap entry $tables {
        if {[dict get $entry table] ne $table} continue
        set entry
    }
}
