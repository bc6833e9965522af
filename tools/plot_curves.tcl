# Trim and control curves of the ngspice logs, drawn as SVG by hand
#
#   tclsh tools/plot_curves.tcl trim|control OUT.svg CORNER=LOG [CORNER=LOG ...]

namespace eval nr::plot {
    variable width 640
    variable height 420

    # plot area
    variable left 70
    variable right 620
    variable top 40
    variable bottom 360

    # one colour per corner, in the order the corners are given
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #17becf}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Whether a figure name is one that a plot of this kind reads
proc nr::plot::needed {kind name} {
    if {$kind eq "trim"} {
        return [expr {[regexp {^f_(0|[1-9][0-9]?)_mhz$} $name -> code] && $code <= 63}]
    }
    return [expr {[regexp {^ictl_[1-9][0-9]*_ua$|^f_[1-9][0-9]*_mhz$} $name]
                  || $name in {slope_mhz_per_ua intercept_mhz}}]
}

# The figures of a log that a plot of this kind reads: name -> value. Every
# other line is left alone, but a line that begins with a wanted name must be
# 'name = number', and only once.
proc nr::plot::read_log {kind path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*} $line name] || ![needed $kind $name]} continue
        if {![regexp "^$name\\s*=\\s*(\\S+)\$" $line -> value] || ![regexp $nr::plot::number $value]} {
            error "$path line $line_number: '$line' is not '$name = number'"
        }
        if {[dict exists $figures $name]} {
            error "$path line $line_number: $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Points {x y ...} of the trim curve, in order of code
proc nr::plot::trim_points {path figures} {
    set points {}
    for {set code 0} {$code <= 63} {incr code} {
        if {[dict exists $figures f_${code}_mhz]} {
            lappend points $code [dict get $figures f_${code}_mhz]
        }
    }
    if {[llength $points] < 4} {
        error "$path prints [expr {[llength $points] / 2}] of f_0_mhz to f_63_mhz, at least 2 are needed"
    }
    return $points
}

# Points {x y ...} of the control curve, in order of n, and the fitted line
proc nr::plot::control_points {path figures} {
    set numbers {}
    dict for {name value} $figures {
        if {[regexp {^(?:ictl|f)_([0-9]+)_} $name -> n] && $n ni $numbers} {
            lappend numbers $n
        }
    }
    set points {}
    foreach n [lsort -integer $numbers] {
        foreach {name other} [list ictl_${n}_ua f_${n}_mhz f_${n}_mhz ictl_${n}_ua] {
            if {![dict exists $figures $name]} {
                error "$path: $other without $name"
            }
        }
        lappend points [dict get $figures ictl_${n}_ua] [dict get $figures f_${n}_mhz]
    }
    if {[llength $points] < 4} {
        error "$path prints [expr {[llength $points] / 2}] ictl_<n>_ua and f_<n>_mhz pairs, at least 2 are needed"
    }
    foreach name {slope_mhz_per_ua intercept_mhz} {
        if {![dict exists $figures $name]} {
            error "$path does not print $name"
        }
    }
    return [list $points [dict get $figures slope_mhz_per_ua] [dict get $figures intercept_mhz]]
}

# Axis range rounded outward, as {first last step} with the ends at first
# and last times step: the smallest step of 1, 2 or 5 x 10^k, and no finer
# than minimum, that covers the values in at most eight intervals
proc nr::plot::axis {low high {minimum 0}} {
    if {$low == $high} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.05}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set exponent [expr {int(floor(log10(($high - $low) / 8.0))) - 1}]
    while 1 {
        foreach digit {1 2 5} {
            set step [expr {$digit * pow(10, $exponent)}]
            if {$step < $minimum} continue
            set first [expr {int(floor($low / $step + 1e-9))}]
            set last [expr {int(ceil($high / $step - 1e-9))}]
            if {$last - $first <= 8} {
                return [list $first $last $step]
            }
        }
        incr exponent
    }
}

# Tick label with as many decimals as the step needs
proc nr::plot::label {index step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set text [format %.*f $decimals [expr {$index * $step}]]
    if {[regexp {^-0(\.0*)?$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc nr::plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc nr::plot::pixel {value} {
    return [format %.1f $value]
}

# Maps data to pixels over the two axes: {x y ...} -> {px py ...}
proc nr::plot::map {points x_axis y_axis} {
    variable left
    variable right
    variable top
    variable bottom
    lassign $x_axis x_first x_last x_step
    lassign $y_axis y_first y_last y_step
    set x_low [expr {$x_first * $x_step}]
    set x_span [expr {($x_last - $x_first) * $x_step}]
    set y_low [expr {$y_first * $y_step}]
    set y_span [expr {($y_last - $y_first) * $y_step}]
    set pixels {}
    foreach {x y} $points {
        lappend pixels [pixel [expr {$left + ($x - $x_low) / $x_span * ($right - $left)}]]
        lappend pixels [pixel [expr {$bottom - ($y - $y_low) / $y_span * ($bottom - $top)}]]
    }
    return $pixels
}

# Grid, ticks, frame and axis titles, grouped by stroke and anchor to keep
# the file small
proc nr::plot::axes {x_axis y_axis x_title y_title} {
    variable height
    variable left
    variable right
    variable top
    variable bottom

    # tick positions
    set x_ticks {}
    lassign $x_axis first last step
    for {set index $first} {$index <= $last} {incr index} {
        set x [pixel [expr {$left + double($index - $first) / ($last - $first) * ($right - $left)}]]
        lappend x_ticks $x [label $index $step]
    }
    set y_ticks {}
    lassign $y_axis first last step
    for {set index $first} {$index <= $last} {incr index} {
        set y [pixel [expr {$bottom - double($index - $first) / ($last - $first) * ($bottom - $top)}]]
        lappend y_ticks $y [label $index $step]
    }

    # grid
    set lines [list {<g stroke="#ddd">}]
    foreach {x text} $x_ticks {
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\"/>"
    }
    foreach {y text} $y_ticks {
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\"/>"
    }
    lappend lines </g>

    # ticks and frame
    lappend lines {<g stroke="black">}
    foreach {x text} $x_ticks {
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 5}]\"/>"
    }
    foreach {y text} $y_ticks {
        lappend lines "<line x1=\"[expr {$left - 5}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
    }
    lappend lines "<line x1=\"$left\" y1=\"$top\" x2=\"$left\" y2=\"$bottom\"/>"
    lappend lines "<line x1=\"$left\" y1=\"$bottom\" x2=\"$right\" y2=\"$bottom\"/>"
    lappend lines </g>

    # tick labels
    lappend lines {<g text-anchor="middle">}
    foreach {x text} $x_ticks {
        lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 19}]\">$text</text>"
    }
    lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\">[escape $x_title]</text>"
    lappend lines </g>
    lappend lines {<g text-anchor="end">}
    foreach {y text} $y_ticks {
        lappend lines "<text x=\"[expr {$left - 8}]\" y=\"$y\" dy=\"4\">$text</text>"
    }
    lappend lines </g>

    # y title
    set middle [expr {($top + $bottom) / 2}]
    lappend lines "<text x=\"18\" y=\"$middle\" text-anchor=\"middle\" transform=\"rotate(-90 18 $middle)\">[escape $y_title]</text>"
    return $lines
}

# One row of corner names above the plot area
proc nr::plot::legend {corners} {
    variable left
    variable top
    variable colours
    set lines {}
    set x $left
    set y [expr {$top - 16}]
    set index 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 24}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"2\"/>"
        lappend lines "<circle cx=\"[expr {$x + 12}]\" cy=\"$y\" r=\"3\" fill=\"$colour\"/>"
        lappend lines "<text x=\"[expr {$x + 30}]\" y=\"$y\" dy=\"4\">[escape $corner]</text>"
        incr x [expr {30 + 7 * [string length $corner] + 20}]
    }
    return $lines
}

proc nr::plot::markers {pixels colour radius} {
    set lines [list "<g fill=\"$colour\">"]
    foreach {x y} $pixels {
        lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"$radius\"/>"
    }
    lappend lines </g>
    return $lines
}

# The SVG text of a plot. runs is a list of {corner path} in the order given.
proc nr::plot::draw {kind runs} {
    variable width
    variable height
    variable colours
    if {![llength $runs]} {
        error "no CORNER=LOG given, nothing to plot"
    }

    # figures of every corner
    set curves {}
    set xs {}
    set ys {}
    foreach run $runs {
        lassign $run corner path
        set figures [read_log $kind $path]
        if {$kind eq "trim"} {
            set points [trim_points $path $figures]
            set fit {}
        } else {
            lassign [control_points $path $figures] points slope intercept
            set currents [lmap {x y} $points {set x}]
            set low [tcl::mathfunc::min {*}$currents]
            set high [tcl::mathfunc::max {*}$currents]
            set fit [list $low [expr {$slope * $low + $intercept}] $high [expr {$slope * $high + $intercept}]]
        }
        foreach {x y} [concat $points $fit] {
            lappend xs $x
            lappend ys $y
        }
        lappend curves [list $corner $points $fit]
    }

    # trim codes are whole numbers
    if {$kind eq "trim"} {
        set x_title "Trim code"
        set x_minimum 1
    } else {
        set x_title "Icontrol (uA)"
        set x_minimum 0
    }
    set x_axis [axis [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $x_minimum]
    set y_axis [axis [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]

    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"]
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines {*}[axes $x_axis $y_axis $x_title "Frequency (MHz)"]

    # curves
    set index 0
    foreach curve $curves {
        lassign $curve corner points fit
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set pixels [map $points $x_axis $y_axis]
        if {$kind eq "trim"} {
            set pairs [lmap {x y} $pixels {string cat $x , $y}]
            lappend lines "<polyline points=\"[join $pairs { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
            lappend lines {*}[markers $pixels $colour 2]
        } else {
            lassign [map $fit $x_axis $y_axis] x1 y1 x2 y2
            lappend lines "<line x1=\"$x1\" y1=\"$y1\" x2=\"$x2\" y2=\"$y2\" stroke=\"$colour\" stroke-width=\"1\"/>"
            lappend lines {*}[markers $pixels $colour 3]
        }
        incr index
    }

    lappend lines {*}[legend [lmap curve $curves {lindex $curve 0}]]
    lappend lines </svg>
    return "[join $lines \n]\n"
}

# Writes the plot under a temporary name and renames it at the end, so that
# a failed run leaves no file behind
proc nr::plot::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh tools/plot_curves.tcl trim|control OUT.svg CORNER=LOG \[CORNER=LOG ...\]"
    }
    set arguments [lassign $arguments kind out]
    if {$kind ni {trim control}} {
        error "unknown kind '$kind', expected trim or control"
    }
    set runs {}
    set corners {}
    foreach argument $arguments {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            error "argument '$argument' is not CORNER=LOG"
        }
        if {$corner in $corners} {
            error "corner $corner is given twice"
        }
        lappend corners $corner
        lappend runs [list $corner $path]
    }

    set text [draw $kind $runs]
    file mkdir [file dirname $out]
    set temporary $out.[pid].tmp
    if {[catch {
        set handle [open $temporary w]
        fconfigure $handle -translation lf -encoding utf-8
        puts -nonewline $handle $text
        close $handle
        file rename -force $temporary $out
    } message]} {
        catch {close $handle}
        file delete $temporary
        error "cannot write $out: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nr::plot::main $argv} message]} {
        puts stderr "plot_curves: $message"
        exit 1
    }
}
