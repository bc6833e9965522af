# Capacitance table cut short
return {
    run {hand-made table for the tests}
    unit_side 2.75
    c0_height 37.0
    bits 6
    corners {
        tt {0 100.00 1 111.00 2 121.00 3 132.00
