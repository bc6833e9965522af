# The prediction with a range that is not a number
return {
    corner {
        tt {trim {range_up 24.0 range_down 23.0 step_max 1.0}}
        ss_cold {trim {range_up 25.0 range_down 2x.6 step_max 1.08}}
        ff_hot {trim {range_up 22.8 range_down 24.4 step_max 0.96}}
    }
}
