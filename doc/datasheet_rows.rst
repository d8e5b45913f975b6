.. Written by doc/datasheet.py from the values of the whole CI run on commit 3aa5ac7; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 11 11 11 11 24

   * - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
   * - function_typical
     - at most 2 LSB
     - 0.778 (+1.22)
     -
     -
     -
     - whole circuit, extracted core
   * - function
     - at most 2 LSB
     - 0.778 (+1.22)
     - 2.33 (-0.332)
     - 2.75 (-0.755)
     - 1.52 (+0.484)
     - whole circuit, extracted core
   * - dnl
     - at most 0.5 LSB
     - 0.219 (+0.281)
     - 0.274 (+0.226)
     - 0.188 (+0.312)
     - 0.266 (+0.234)
     - whole circuit, extracted core, 30 mismatch samples
   * - inl
     - at most 1 LSB
     - 0.454 (+0.546)
     - 0.539 (+0.461)
     - 0.434 (+0.566)
     - 0.52 (+0.48)
     - whole circuit, extracted core, 30 mismatch samples
   * - pout
     - at least -4 dBm
     - -0.877 (+3.12)
     - -0.887 (+3.11)
     - -1.58 (+2.42)
     - -1.32 (+2.68)
     - whole circuit, extracted core
   * - carrier_leak
     - at most -40 dBc
     - -75.1 (+35.1)
     - -72.1 (+32.1)
     - -70.3 (+30.3)
     - -78.7 (+38.7)
     - whole circuit, extracted core
   * - supply_power
     - at most 18 mW
     - 17.7 (+0.336)
     -
     -
     -
     - whole circuit, extracted core
   * - ampm
     - at most 8 deg
     - 6.16 (+1.84)
     - 6.3 (+1.7)
     - 5.29 (+2.71)
     - 3.59 (+4.41)
     - whole circuit, extracted core
   * - ampm_stretch (stretch)
     - at most 3 deg
     - 6.16 (-3.16)
     - 6.3 (-3.3)
     - 5.29 (-2.29)
     - 3.59 (-0.594)
     - whole circuit, extracted core
   * - amam_inl
     - at most 2 LSB
     - 0.868 (+1.13)
     - 1.86 (+0.143)
     - 2.34 (-0.34)
     - 1.49 (+0.509)
     - model fitted from the extracted core
   * - model_agreement
     - at least 0 and at most 0.5 dB
     - 0.00924 (+0.491)
     - 0.00357 (+0.496)
     - 0.0139 (+0.486)
     - 0.0116 (+0.488)
     - model fitted from the extracted core
   * - logic_bench
     - at most 0
     - 0 (+0)
     -
     -
     -
     - RTL in Icarus
   * - logic_setup_slack
     - at least 0 ns
     - 3.44 (+3.44)
     -
     -
     -
     - routed decoder
   * - logic_hold_slack
     - at least 0 ns
     - 0.106 (+0.106)
     -
     -
     -
     - routed decoder
   * - logic_route
     - at most 0
     - 0 (+0)
     -
     -
     -
     - routed decoder
