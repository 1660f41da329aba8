# Test input for the CET map reader and the shift sets: a well-formed map with round components, not a fit
# expected_occupancy is ember::occupancy::expectation at DF 0.5 and ten years, and density_per_um2 is row_mv / (q/C_ox x expected_occupancy), as the fit tool writes them
frequency_hz 83333333.33
ten_years_s 3.156e8
growth_exponent 0.1666666667
calibration_duty 0.5

# a comment line between entries, which the reader drops
spreads {
    capture_decades 2
    ratio_decades 1
}

nmos {
    weight 0.6
    first {mu_c 7.0 delta 1.0}
    second {mu_c 9.0 delta -2.0}
    oxide_m 2.2404e-9
    permittivity 3.9
    row_mv 33.75
    expected_occupancy 0.374574
    density_per_um2 8667.89
    residuals_pct {
        duty_50   0.0000
        duty_60   0.2500
        duty_70   -0.1250
        duty_80   0.0625
        duty_90   -0.5000
        duty_100  1.0000
        time_1e6  0.7500
        time_1e8  -0.1176
    }
}

pmos {
    weight 0.55
    first {mu_c 6.5 delta 0.5}
    second {mu_c 10.0 delta -1.5}
    oxide_m 1.9704e-9
    permittivity 3.9
    row_mv 68.57
    expected_occupancy 0.319096
    density_per_um2 23505.1
    residuals_pct {
        duty_50   0.0000
        duty_60   -0.2000
        duty_70   0.3000
        duty_80   -0.4000
        duty_90   0.6000
        duty_100  -1.2000
        time_1e6  0.1500
        time_1e8  -0.0500
    }
}
