# The prediction with an infinite step at ff_hot, which would make every
# tolerance there infinite
return {
    corner {
        tt {trim {range_up 24.0 range_down 23.0 step_max 1.0}}
        ss_cold {trim {range_up 25.0 range_down 23.6 step_max 1.08}}
        ff_hot {trim {range_up 22.8 range_down 24.4 step_max Inf}}
    }
}
