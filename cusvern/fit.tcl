namespace eval cusvern::fit {}

proc cusvern::fit::fail {message} {
    return -code error -errorcode {CUSVERN FIT} $message
}

# Least-squares line through points x and y. Returns slope, intercept and
# residual, the largest distance of a point from the line.
proc cusvern::fit::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        fail "[llength $xs] x values against [llength $ys] y values"
    }
    set count [llength $xs]
    if {$count < 3} {
        fail "$count points, a fit with a residual needs at least 3"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y] || $x != $x || $y != $y} {
            fail "point ($x, $y) is no pair of numbers"
        }
    }

    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        fail "every point has x = $mean_x, so no slope can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {max($residual, abs($y - $intercept - $slope * $x))}]
    }
    return [dict create slope $slope intercept $intercept residual $residual]
}

# The item of a list of dicts with the least or greatest value under key.
# The first of equal values wins.
proc cusvern::fit::least {items key} {
    return [pick $items $key <]
}

proc cusvern::fit::greatest {items key} {
    return [pick $items $key >]
}

proc cusvern::fit::pick {items key order} {
    if {[llength $items] == 0} {
        fail "nothing to pick $key from"
    }
    set best {}
    foreach item $items {
        if {![dict exists $item $key]} {
            fail "an item has no $key"
        }
        set value [dict get $item $key]
        if {![string is double -strict $value] || $value != $value} {
            fail "$key = '$value' is no number"
        }
        if {$best eq "" || [expr "\$value $order [dict get $best $key]"]} {
            set best $item
        }
    }
    return $best
}
