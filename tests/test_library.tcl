# Layout library: grid, shapes, vias and tap rings

test library_grid {
    expect_equal 500 [nr::nm 0.5] "0.5 um"
    expect_equal 130 [nr::nm 0.13] "0.13 um"
    expect_error "*off the 5 nm grid*" {nr::nm 0.1302}
    expect_error "*is not a number*" {nr::nm half}
    expect_error "*is not a number*" {nr::nm ""}
    expect_equal 0.125 [nr::um 125] "125 nm"
}

test library_bbox_both_orders {
    set first {m1 0 0 100 50}
    set second {m2 -20 10 80 300}
    expect_equal {-20 0 100 300} [nr::bbox [list $first $second]] "bounding box"
    expect_equal {-20 0 100 300} [nr::bbox [list $second $first]] "bounding box"
    expect_equal {0 0 100 50} [nr::bbox [list $first $second] m1] "Metal1 box"
    expect_equal {1 2 3 4} [lrange [nr::rect m1 3 4 1 2] 1 end] "normalised rectangle"
}

test library_via_stack {
    set shapes [nr::via_stack m1 m3 1000 2000]
    expect_equal {m1 m2 via1 m2 m3 via2} [lmap shape $shapes {lindex $shape 0}] "layers"
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {[expr {($x0 + $x1) / 2}] != 1000 || [expr {($y0 + $y1) / 2}] != 2000} {
            error "$layer is not centred on the stack"
        }
    }
    expect_error "*no via stack from m3 to m1*" {nr::via_stack m3 m1 0 0}
    expect_error "*no via stack*" {nr::via_stack poly m2 0 0}
}

# A ring of four sides that meet at the corners, each with its contact strip
test library_tap_ring_closed {
    set shapes [nr::tap_ring ptap 0 0 4000 3000 500]
    expect_equal {-500 -500 4500 3500} [nr::bbox $shapes psd] "diffusion box"
    expect_equal {-500 -500 4500 3500} [nr::bbox $shapes m1] "metal box"
    set sides [lsearch -all -inline -index 0 $shapes psd]
    expect_equal 4 [llength $sides] "diffusion sides"
    set area 0
    foreach side $sides {
        lassign $side layer x0 y0 x1 y1
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    # the sides tile the ring exactly, with no gap and no overlap
    expect_equal [expr {5000 * 4000 - 4000 * 3000}] $area "diffusion area"
    expect_error "*kind must be ntap or ptap, not 'nokind'*" {nr::tap_ring nokind 0 0 1 1 500}
}

test library_layer_order {
    expect_error "*not one that the library draws*" {nr::layer_order metal9}
    set sorted [nr::sort_shapes {{m2 0 0 1 1} {pdiff 0 0 1 1} {via1 0 0 1 1} {m1 0 0 1 1}}]
    expect_equal {pdiff m1 via1 m2} [lmap shape $sorted {lindex $shape 0}] "paint order"
}
