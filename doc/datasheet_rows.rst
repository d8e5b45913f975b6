.. Written by doc/datasheet.py from the values of the whole CI run on commit 28af132; do not edit.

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
     - 0.633 (+1.37)
     -
     -
     -
     - whole circuit, extracted core
   * - function
     - at most 2 LSB
     - 0.633 (+1.37)
     - 1.93 (+0.0742)
     - 2.34 (-0.342)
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
     - -0.249 (+3.75)
     - -0.117 (+3.88)
     - -0.849 (+3.15)
     - -0.71 (+3.29)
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
     - 17.8 (+0.201)
     -
     -
     -
     - whole circuit, extracted core
   * - ampm
     - at most 8 deg
     - 3.72 (+4.28)
     - 3.13 (+4.87)
     - 2.18 (+5.82)
     - 3.05 (+4.95)
     - whole circuit, extracted core
   * - ampm_stretch (stretch)
     - at most 3 deg
     - 3.72 (-0.723)
     - 3.13 (-0.127)
     - 2.18 (+0.818)
     - 3.05 (-0.0486)
     - whole circuit, extracted core
   * - amam_inl
     - at most 2 LSB
     - 0.433 (+1.57)
     - 1.52 (+0.478)
     - 1.25 (+0.752)
     - 1.99 (+0.00547)
     - model fitted from the extracted core
   * - model_agreement
     - at least 0 and at most 0.5 dB
     - 0.0233 (+0.477)
     - 0.011 (+0.489)
     - 0.0359 (+0.464)
     - 0.0153 (+0.485)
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
