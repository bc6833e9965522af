# The sizing's trim prediction at the three corners, cut down from
# build/sizing/table.tcl
return {
    capacitor {default 25 step_margin 0.1 range_margin 0.14}
    corner {
        tt {
            c0 1.0946e-12
            trim {range_up 24.0 range_down 23.0 step_max 1.0 step_code 3 reversals 0}
        }
        ss_cold {
            c0 1.1741e-12
            trim {range_up 25.0 range_down 23.6 step_max 1.08 step_code 3 reversals 0}
        }
        ff_hot {
            c0 1.0179e-12
            trim {range_up 22.8 range_down 24.4 step_max 0.96 step_code 3 reversals 0}
        }
    }
}
