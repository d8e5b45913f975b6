.. Written by doc/datasheet.py from the values of the whole CI run on commit ffa924c; do not edit.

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
     - 0.636 (+1.36)
     -
     -
     -
     - whole circuit, extracted core
   * - function
     - at most 2 LSB
     - 0.636 (+1.36)
     - 1.91 (+0.0855)
     - 2.34 (-0.339)
     - 3.7 (-1.7)
     - whole circuit, extracted core
   * - dnl
     - at most 0.5 LSB
     - 0.294 (+0.206)
     - 0.351 (+0.149)
     - 0.226 (+0.274)
     - 0.359 (+0.141)
     - whole circuit, extracted core, 30 mismatch samples
   * - inl
     - at most 1 LSB
     - 0.304 (+0.696)
     - 0.353 (+0.647)
     - 0.29 (+0.71)
     - 0.346 (+0.654)
     - whole circuit, extracted core, 30 mismatch samples
   * - pout
     - at least -4 dBm
     - -0.255 (+3.75)
     - -0.116 (+3.88)
     - -0.845 (+3.16)
     - -0.699 (+3.3)
     - whole circuit, extracted core
   * - carrier_leak
     - at most -40 dBc
     - -61.2 (+21.2)
     - -61.9 (+21.9)
     - -61.8 (+21.8)
     - -62.4 (+22.4)
     - whole circuit, extracted core
   * - supply_power
     - at most 18 mW
     - 17.8 (+0.209)
     -
     -
     -
     - whole circuit, extracted core
   * - ampm
     - at most 8 deg
     - 3.7 (+4.3)
     - 3.14 (+4.86)
     - 2.19 (+5.81)
     - 3.03 (+4.97)
     - whole circuit, extracted core
   * - ampm_stretch (stretch)
     - at most 3 deg
     - 3.7 (-0.7)
     - 3.14 (-0.14)
     - 2.19 (+0.806)
     - 3.03 (-0.0339)
     - whole circuit, extracted core
   * - amam_inl
     - at most 2 LSB
     - 0.401 (+1.6)
     - 1.47 (+0.53)
     - 1.24 (+0.758)
     - 1.94 (+0.0637)
     - model fitted from the extracted core
   * - model_agreement
     - at least 0 and at most 0.5 dB
     - 0.0223 (+0.478)
     - 0.0152 (+0.485)
     - 0.0317 (+0.468)
     - 0.0168 (+0.483)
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
