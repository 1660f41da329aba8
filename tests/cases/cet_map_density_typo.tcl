# Test input for the CET map reader: the fitted map with the NMOS density_per_um2 typed tenfold low (1108.92 for 11089.2)
# The CET map of the occupancy method. Per polarity, each of two components has log10 tau_c
# normal with mean mu_c and log10(tau_e / tau_c) normal with mean delta, in decades of seconds.
frequency_hz 83333333.33
ten_years_s 3.156e8
growth_exponent 0.1666666667
calibration_duty 0.5

# The spreads are fixed, not fitted. A fitted capture spread would trade
# against mu_c, because both set how fast the shift grows from 1e6 s to ten
# years, so it stays at 2 decades. A fitted ratio spread would trade
# against delta, because both set how steeply the duty rows rise, so it
# stays at 1 decade. The quadrature holds mu_c within -14 to 10 and delta
# within -6 to 6 (decades).
#
# The upper bound of mu_c is a choice and not a fit. The targets do not say
# how many traps lie out of reach of ten years, so a fit can always move
# more of them there and raise n_T. We hold the mean capture time of a
# component within 1e10 s, thirty times the ten-year span, and a component
# that ends on this bound sets n_T by it.
spreads {
    capture_decades 2
    ratio_decades 1
}

nmos {
    weight 0.236817
    first {mu_c -6.972150 delta -3.084366}
    second {mu_c 9.237732 delta 0.977324}
    oxide_m 2.2404e-9
    permittivity 3.9
    row_mv 33.75
    expected_occupancy 0.292787
    density_per_um2 1108.92
    residuals_pct {
        duty_50   0.0000
        duty_60   0.2293
        duty_70   0.0650
        duty_80   -0.1938
        duty_90   0.0540
        duty_100  -0.0006
        time_1e6  0.0001
        time_1e8  0.0031
    }
}

pmos {
    weight 0.149342
    first {mu_c 4.757285 delta 1.017755}
    second {mu_c 10.000000 delta 1.034495}
    oxide_m 1.9704e-9
    permittivity 3.9
    row_mv 68.57
    expected_occupancy 0.274653
    density_per_um2 27308.5
    residuals_pct {
        duty_50   0.0000
        duty_60   0.1281
        duty_70   -0.1224
        duty_80   -0.4885
        duty_90   -0.6599
        duty_100  0.6859
        time_1e6  0.0032
        time_1e8  -0.1332
    }
}
