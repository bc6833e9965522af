# Common-centroid check over a generator's unit placement

namespace eval nr::centroid {}

# Mean position of every unit with the given label. A placement is a list of
# {label row x y} in nm.
proc nr::centroid::of {placement label} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach unit $placement {
        if {[llength $unit] != 4} {
            error "centroid: unit '$unit' is not {label row x y}"
        }
        lassign $unit name row x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "centroid: unit '$unit' has no numeric position"
        }
        if {$name ne $label} continue
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    if {$count == 0} {
        error "centroid: no unit is labelled $label"
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Largest distance in x or y between the centroids of two labels
proc nr::centroid::offset {placement first second} {
    lassign [nr::centroid::of $placement $first] x1 y1
    lassign [nr::centroid::of $placement $second] x2 y2
    return [expr {max(abs($x1 - $x2), abs($y1 - $y2))}]
}

# Fails unless the two centroids lie within the tolerance (nm) in x and in y
proc nr::centroid::check {placement first second tolerance} {
    set offset [nr::centroid::offset $placement $first $second]
    if {$offset > $tolerance} {
        error "centroid: $first and $second lie [format %.1f $offset] nm apart, more than $tolerance nm"
    }
    return $offset
}
