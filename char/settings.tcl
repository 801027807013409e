namespace eval char {}

# Every number the characteriser reads. The inputs hash covers this file, so a change here
# marks each Liberty file built before it as stale.
set char::settings [dict create \
    thresholds {
        input_rise 50 input_fall 50 output_rise 50 output_fall 50
        slew_lower_rise 20 slew_lower_fall 20 slew_upper_rise 80 slew_upper_fall 80
        slew_derate 1.0
    } \
    units {
        time 1ns voltage 1V current 1mA leakage 1nW capacitance 1pf resistance 1kohm
    } \
    delay_slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} \
    delay_loads {0.0005 0.00130797 0.00342157 0.00895062 0.0234143 0.0612504 0.160227} \
    constraint_slews {0.01 0.5 1.5} \
    pulse_slews {0.01 0.5 1.5} \
    max_transition 1.5 \
    grid_note "delay 7x7 (input transition x load) and constraints 3x3 (clock x data transition) on the kit's index points" \
    spice_options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" \
    rules {
        pushout 0.10
        band 0.10
        keep_after_close_ns 2.0
    } \
    search {
        steps 10
        probes 2
        seeded_steps 5
        seeded_span 0.3
        seeded_floor 20e-12
    } \
]
