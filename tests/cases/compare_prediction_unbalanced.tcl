# The prediction cut off before its closing braces
return {
    corner {
        tt {trim {range_up 24.0 range_down 23.0 step_max 1.0}}
        ss_cold {trim {range_up 25.0 range_down 23.6
