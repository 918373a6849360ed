source [file join [file dirname [info script]] waveform.tcl]

namespace eval fit {}

# Least squares by Householder reflections: the x that minimises |A x - b|,
# with A a list of rows. Each column is scaled to unit length first, since the
# powers of frequency in a rational fit differ by many decades.
proc fit::least_squares {rows rhs} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m < $n} { waveform::fail "$m equations for $n unknowns" }
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $j] ** 2}] }
        if {$sum == 0} { waveform::fail "column $j of the fit is zero" }
        lappend scales [expr {sqrt($sum)}]
    }
    set a {}
    foreach row $rows {
        set scaled {}
        foreach value $row scale $scales { lappend scaled [expr {$value / $scale}] }
        lappend a $scaled
    }
    set b $rhs

    for {set k 0} {$k < $n} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} { set norm [expr {$norm + [lindex $a $i $k] ** 2}] }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} { waveform::fail "the fit is singular" }
        set alpha [expr {[lindex $a $k $k] > 0 ? -$norm : $norm}]
        set v {}
        for {set i 0} {$i < $m} {incr i} {
            lappend v [expr {$i < $k ? 0.0 : ($i == $k ? [lindex $a $i $k] - $alpha : [lindex $a $i $k])}]
        }
        set vv 0.0
        foreach value $v { set vv [expr {$vv + $value * $value}] }
        if {$vv == 0} { continue }
        for {set j $k} {$j < $n} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} { set dot [expr {$dot + [lindex $v $i] * [lindex $a $i $j]}] }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $v $i]}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $m} {incr i} { set dot [expr {$dot + [lindex $v $i] * [lindex $b $i]}] }
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $k} {$i < $m} {incr i} { lset b $i [expr {[lindex $b $i] - $factor * [lindex $v $i]}] }
    }

    # back substitution
    set x [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $a $k $j] * [lindex $x $j]}] }
        set diagonal [lindex $a $k $k]
        if {abs($diagonal) < 1e-12} { waveform::fail "the fit is singular" }
        lset x $k [expr {$sum / $diagonal}]
    }
    set result {}
    foreach value $x scale $scales { lappend result [expr {$value / $scale}] }
    return $result
}

# Value of a polynomial with real coefficients, lowest power first, at s = j w:
# a list of its real and imaginary parts.
proc fit::polynomial {coefficients w} {
    set re 0.0
    set im 0.0
    set power 0
    foreach c $coefficients {
        switch [expr {$power % 4}] {
            0 { set re [expr {$re + $c * $w ** $power}] }
            1 { set im [expr {$im + $c * $w ** $power}] }
            2 { set re [expr {$re - $c * $w ** $power}] }
            3 { set im [expr {$im - $c * $w ** $power}] }
        }
        incr power
    }
    return [list $re $im]
}

# A rational transfer function N(s)/D(s) with D(0) = 1, fitted to a measured
# complex response between f_low and f_high. Levy's linearised fit, repeated
# with the weight of the previous denominator (Sanathanan and Koerner), so that
# the relative error of the response is what is minimised. Frequencies are
# scaled to 1 MHz inside the fit. A relevance for each frequency, where given,
# multiplies the weight of its point. Returns a dict of numerator and
# denominator coefficients, lowest power first, in seconds to the power.
proc fit::rational {frequencies re im numerator_order denominator_order f_low f_high {relevance {}} {iterations 6}} {
    waveform::check_axis $frequencies $re 1
    waveform::check_axis $frequencies $im 1
    if {$relevance eq ""} { set relevance [lrepeat [llength $frequencies] 1.0] }
    waveform::check_axis $frequencies $relevance 1
    set scale [expr {2.0 * acos(-1) * 1e6}]
    set points {}
    foreach f $frequencies hr $re hi $im r $relevance {
        if {$f < $f_low || $f > $f_high} { continue }
        if {$hr == 0 && $hi == 0} { waveform::fail "the response is zero at $f Hz" }
        if {$r < 0} { waveform::fail "relevance $r at $f Hz is negative" }
        lappend points [expr {2.0 * acos(-1) * $f / $scale}] $hr $hi $r
    }
    set unknowns [expr {$numerator_order + 1 + $denominator_order}]
    if {[llength $points] / 4 < $unknowns} { waveform::fail "too few points between $f_low and $f_high Hz" }

    set denominator [concat 1.0 [lrepeat $denominator_order 0.0]]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set rhs {}
        foreach {w hr hi r} $points {
            lassign [polynomial $denominator $w] dr di
            set weight [expr {$r / hypot($dr * $hr - $di * $hi, $dr * $hi + $di * $hr)}]

            # N(jw) - H(jw) (D(jw) - 1) = H(jw), split into real and imaginary rows
            set row_re {}
            set row_im {}
            for {set k 0} {$k <= $numerator_order} {incr k} {
                lassign [polynomial [concat [lrepeat $k 0.0] 1.0] $w] pr pi
                lappend row_re [expr {$weight * $pr}]
                lappend row_im [expr {$weight * $pi}]
            }
            for {set k 1} {$k <= $denominator_order} {incr k} {
                lassign [polynomial [concat [lrepeat $k 0.0] 1.0] $w] pr pi
                lappend row_re [expr {-$weight * ($hr * $pr - $hi * $pi)}]
                lappend row_im [expr {-$weight * ($hr * $pi + $hi * $pr)}]
            }
            lappend rows $row_re $row_im
            lappend rhs [expr {$weight * $hr}] [expr {$weight * $hi}]
        }
        set x [least_squares $rows $rhs]
        set numerator [lrange $x 0 $numerator_order]
        set denominator [concat 1.0 [lrange $x [expr {$numerator_order + 1}] end]]
    }

    set result [dict create]
    foreach name {numerator denominator} {
        set unscaled {}
        set power 0
        foreach c [set $name] {
            lappend unscaled [expr {$c / $scale ** $power}]
            incr power
        }
        dict set result $name $unscaled
    }
    return $result
}

# Magnitude squared of a fitted N(s)/D(s) at frequency f.
proc fit::magnitude2 {model f} {
    set w [expr {2.0 * acos(-1) * $f}]
    lassign [polynomial [dict get $model numerator] $w] nr ni
    lassign [polynomial [dict get $model denominator] $w] dr di
    return [expr {($nr * $nr + $ni * $ni) / ($dr * $dr + $di * $di)}]
}

# The two time constants of 1 + a1 s + a2 s^2 with real roots, larger first.
proc fit::real_poles {denominator} {
    lassign $denominator one a1 a2
    if {[llength $denominator] != 3} { waveform::fail "a second-order denominator is needed" }
    set discriminant [expr {$a1 * $a1 - 4.0 * $a2}]
    if {$discriminant < 0 || $a2 <= 0 || $a1 <= 0} {
        waveform::fail "the denominator 1 + $a1 s + $a2 s^2 has no two real poles in the left half-plane"
    }
    set root [expr {sqrt($discriminant)}]
    return [list [expr {0.5 * ($a1 + $root)}] [expr {0.5 * ($a1 - $root)}]]
}

# f0 and Q of 1 + a1 s + a2 s^2.
proc fit::pole_pair {denominator} {
    lassign $denominator one a1 a2
    if {[llength $denominator] != 3 || $a1 <= 0 || $a2 <= 0} {
        waveform::fail "the denominator 1 + $a1 s + $a2 s^2 is not a stable pole pair"
    }
    return [list [expr {1.0 / (2.0 * acos(-1) * sqrt($a2))}] [expr {sqrt($a2) / $a1}]]
}

# Noise density as a sum of shapes, sum_k c_k basis_k(f), fitted to a target
# density where it matters: each point is weighted by its share of the output
# noise power per logarithmic frequency bin, and the error is relative. A shape
# that comes out negative is dropped and the rest fitted again. Returns the
# coefficients, zero for a dropped shape.
proc fit::noise_shapes {frequencies target relevance shapes} {
    waveform::check_axis $frequencies $target 1
    set count [llength $shapes]
    set active [lrepeat $count 1]
    while 1 {
        set rows {}
        set rhs {}
        foreach f $frequencies s $target u $relevance {
            if {$s <= 0} { waveform::fail "noise density $s at $f Hz is not positive" }
            if {$u <= 0} { continue }
            set row {}
            foreach shape $shapes on $active {
                if {$on} { lappend row [expr {sqrt($u) * [apply [list f [list expr $shape]] $f] / $s}] }
            }
            lappend rows $row
            lappend rhs [expr {sqrt($u)}]
        }
        if {[llength [lindex $rows 0]] == 0} { waveform::fail "no noise shape fits" }
        set solution [least_squares $rows $rhs]
        set coefficients {}
        set dropped 0
        foreach on $active {
            if {$on} {
                set value [lindex $solution 0]
                set solution [lrange $solution 1 end]
                if {$value < 0} {
                    set value 0.0
                    incr dropped
                }
            } else {
                set value 0.0
            }
            lappend coefficients $value
        }
        if {!$dropped} { return $coefficients }
        set active [lmap value $coefficients { expr {$value > 0} }]
    }
}

# The slowest real pole of a third-order denominator 1 + d1 s + d2 s^2 + d3 s^3
# and the second-order rest: a list of its time constant, a1 and a2. The pole
# is the first sign change of D(s) on the negative axis from s = 0, found by
# doubling steps from -1/(10 d1) and then by bisection.
proc fit::split_real_pole {denominator} {
    if {[llength $denominator] != 4} { waveform::fail "a third-order denominator is needed" }
    lassign $denominator one d1 d2 d3
    if {$d1 <= 0} { waveform::fail "the denominator has no slow pole in the left half-plane" }
    set value {{s} {uplevel 1 [list expr "1.0 + \$d1 * $s + \$d2 * $s * $s + \$d3 * $s * $s * $s"]}}
    set inner 0.0
    set outer [expr {-0.1 / $d1}]
    set steps 0
    while {[apply $value $outer] > 0} {
        set inner $outer
        set outer [expr {2.0 * $outer}]
        if {[incr steps] > 200} { waveform::fail "the denominator has no real pole in the left half-plane" }
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($inner + $outer)}]
        if {[apply $value $middle] > 0} { set inner $middle } else { set outer $middle }
    }
    set time_constant [expr {-1.0 / (0.5 * ($inner + $outer))}]
    set a1 [expr {$d1 - $time_constant}]
    set a2 [expr {$d2 - $time_constant * $a1}]
    if {$a1 <= 0 || $a2 <= 0} { waveform::fail "the rest of the denominator, 1 + $a1 s + $a2 s^2, is not stable" }
    return [list $time_constant $a1 $a2]
}

# Values of a record at every step from t_start to t_stop, by linear
# interpolation.
proc fit::resample {times values t_start t_stop step} {
    waveform::check_axis $times $values
    if {$step <= 0 || $t_stop <= $t_start} { waveform::fail "no samples from $t_start to $t_stop at a step of $step" }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        waveform::fail "samples from $t_start to $t_stop lie outside the record"
    }
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    set count [expr {int(floor(($t_stop - $t_start) / $step + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$t_start + $k * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend samples [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Response of (1 + zero s) / (1 + a1 s + a2 s^2) to samples held over each step
# (zero-order hold), computed with the transition matrix of the pole pair as
# the channel model computes it.
proc fit::pole_pair_response {samples step a1 a2 {zero 0.0}} {
    if {$a1 <= 0 || $a2 <= 0} { waveform::fail "1 + $a1 s + $a2 s^2 is not a stable pole pair" }
    set sigma [expr {$a1 / (2.0 * $a2)}]
    set omega2 [expr {1.0 / $a2}]
    set scale [expr {exp(-$sigma * $step)}]
    if {$sigma * $sigma < $omega2} {
        set root [expr {sqrt($omega2 - $sigma * $sigma)}]
        set c [expr {cos($root * $step)}]
        set s [expr {sin($root * $step) / $root}]
    } else {
        set root [expr {sqrt($sigma * $sigma - $omega2)}]
        set c [expr {cosh($root * $step)}]
        set s [expr {$root > 0 ? sinh($root * $step) / $root : $step}]
    }
    set p00 [expr {$scale * ($c + $sigma * $s)}]
    set p01 [expr {$scale * $s}]
    set p10 [expr {-$scale * $omega2 * $s}]
    set p11 [expr {$scale * ($c - $sigma * $s)}]
    set v 0.0
    set rate 0.0
    set response {}
    foreach x $samples {
        if {![waveform::is_number $x]} { waveform::fail "'$x' is not a number" }
        set deviation [expr {$v - $x}]
        set v [expr {$x + $p00 * $deviation + $p01 * $rate}]
        set rate [expr {$p10 * $deviation + $p11 * $rate}]
        lappend response [expr {$v + $zero * $rate}]
    }
    return $response
}

# The PZ output's swing-dependent gain of the channel model,
#   1 - compression (1 - exp(-|x| / swing)),
# fitted to large-signal runs at several charges. linear holds each charge's
# small-signal PZ output (the smallest charge's run scaled), measured the
# shaped peak of each charge's own run, and shape a command prefix that returns
# a PZ output shaped by the stages after it. For each swing on a grid of 40 a
# decade the compression is solved by least squares of the relative peak
# errors, the peak times following the solution, and the best swing is kept.
proc fit::compression {linear measured shape {iterations 4}} {
    if {[llength $linear] < 2} { waveform::fail "[llength $linear] charges, at least two are needed" }
    if {[llength $linear] != [llength $measured]} {
        waveform::fail "[llength $linear] waveforms for [llength $measured] measured peaks"
    }
    foreach peak $measured {
        if {![waveform::is_number $peak] || $peak <= 0} { waveform::fail "measured peak '$peak' is not a positive number" }
    }
    set direct {}
    foreach x $linear { lappend direct [{*}$shape $x] }
    set best ""
    for {set k 0} {$k <= 160} {incr k} {
        set swing [expr {10.0 ** (-3.0 + $k / 40.0)}]
        set bent {}
        foreach x $linear {
            lappend bent [{*}$shape [lmap value $x { expr {$value * (1.0 - exp(-abs($value) / $swing))} }]]
        }
        set compression 0.0
        for {set pass 0} {$pass < $iterations} {incr pass} {
            set numerator 0.0
            set denominator 0.0
            foreach y0 $direct y1 $bent peak $measured {
                set index [extreme [lmap a $y0 b $y1 { expr {$a - $compression * $b} }]]
                set value0 [lindex $y0 $index]
                set sign [expr {$value0 < 0 ? -1.0 : 1.0}]
                set slope [expr {$sign * [lindex $y1 $index] / $peak}]
                set error [expr {$sign * $value0 / $peak - 1.0}]
                set numerator [expr {$numerator + $error * $slope}]
                set denominator [expr {$denominator + $slope * $slope}]
            }
            if {$denominator == 0} { break }
            set compression [expr {$numerator / $denominator}]
        }
        set residual 0.0
        foreach y0 $direct y1 $bent peak $measured {
            set shaped [lmap a $y0 b $y1 { expr {$a - $compression * $b} }]
            set residual [expr {$residual + (abs([lindex $shaped [extreme $shaped]]) / $peak - 1.0) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 2]} { set best [list $compression $swing $residual] }
    }
    lassign $best compression swing
    if {abs($compression) >= 1.0} { waveform::fail "no swing-dependent gain fits: compression $compression" }
    return [list $compression $swing]
}

# index of the largest magnitude
proc fit::extreme {values} {
    set index 0
    set largest -1.0
    set k 0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set index $k
        }
        incr k
    }
    return $index
}
