namespace eval waveform {}

proc waveform::fail {message} {
    return -code error -errorcode {MEASURE INPUT} $message
}

proc waveform::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames:
# a header of column names, then one row of numbers a line. Returns a dict of
# column name to list of values.
proc waveform::read_table {path} {
    if {![file exists $path]} { fail "$path does not exist" }
    if {[catch {open $path} handle]} { fail "cannot open $path" }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} { fail "$path holds fewer than two rows" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[is_number $name]} { fail "$path has no header of column names" }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![is_number $value]} { fail "$path line $row: '$value' is not a number" }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} { fail "no column '$name'" }
    return [dict get $table $name]
}

# Checks an abscissa: numbers, at least two, never decreasing (strictly
# increasing where strict is set), and of the same length as its ordinate.
proc waveform::check_axis {axis values {strict 0}} {
    if {[llength $axis] < 2} { fail "fewer than two points" }
    if {[llength $axis] != [llength $values]} {
        fail "[llength $axis] abscissae for [llength $values] values"
    }
    foreach x $axis y $values {
        if {![is_number $x] || ![is_number $y]} { fail "'$x $y' is not a pair of numbers" }
    }
    set previous [lindex $axis 0]
    foreach x [lrange $axis 1 end] {
        if {$x < $previous || ($strict && $x == $previous)} {
            fail "abscissa is not monotonic at $x"
        }
        set previous $x
    }
}

# Linear interpolation of values at time t.
proc waveform::value_at {times values t} {
    set count [llength $times]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times end]} { return [lindex $values end] }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean of the values between t_start and t_stop, weighted by time.
proc waveform::mean {times values t_start t_stop} {
    if {$t_stop <= $t_start} { fail "empty averaging window $t_start to $t_stop" }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        fail "averaging window $t_start to $t_stop lies outside the record"
    }
    set area 0.0
    set previous_t $t_start
    set previous_v [value_at $times $values $t_start]
    foreach t $times v $values {
        if {$t <= $t_start} { continue }
        if {$t >= $t_stop} { break }
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [value_at $times $values $t_stop]
    set area [expr {$area + 0.5 * ($last + $previous_v) * ($t_stop - $previous_t)}]
    return [expr {$area / ($t_stop - $t_start)}]
}

# Reads "name = number" lines printed by a deck into its log.
proc waveform::read_scalars {path} {
    if {![file exists $path]} { fail "$path does not exist" }
    set handle [open $path]
    set scalars [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[is_number $value]} { dict set scalars $name $value }
        }
    }
    close $handle
    return $scalars
}

proc waveform::scalar {scalars name} {
    if {![dict exists $scalars $name]} { fail "the log holds no value of '$name'" }
    return [dict get $scalars $name]
}
