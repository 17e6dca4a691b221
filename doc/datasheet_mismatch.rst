.. Typed out by gen/datasheet.tcl; edit the generator or rerun it, not this file.

.. list-table:: Rows under mismatch at tt, 30 fixed seeds
   :header-rows: 1

   * - Row
     - Unit
     - Values
     - Mean
     - Lowest
     - Highest
   * - inl_mismatch
     - LSB
     - 30
     - 0.026
     - 0.012
     - 0.038
   * - ptat_state_dac_mismatch
     - mV
     - 30
     - 55.04
     - 53.95
     - 56.12
   * - rail_state_dac_mismatch
     - mV
     - 30
     - 10.90
     - 0.136
     - 45.48


.. list-table:: VOUT against its own V_REF under mismatch at tt, 30 fixed seeds (LSB)
   :header-rows: 1

   * - Row
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - setpoint_mismatch_code0
     - -0.155
     - 0.099
   * - setpoint_mismatch_code63
     - -0.191
     - 0.118

