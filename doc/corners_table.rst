.. Written by `make corners` (python3 -m levelstamp.corners) from signoff sim corners/crossed.toml BENCHES --corner NAME --samples 2,
   one run a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Figure
     - Result
   * - sf_high_vdd
     - lsb
     - 124.9 ps
     - met
   * - sf_high_vdd
     - convert
     - 0.02805 LSB
     - met
   * - sf_high_vdd
     - convert_code
     - 0.8207 LSB
     - met
   * - sf_low_vdd
     - lsb
     - 125 ps
     - met
   * - sf_low_vdd
     - convert
     - 0.04133 LSB
     - met
   * - sf_low_vdd
     - convert_code
     - 0.5607 LSB
     - met
   * - sf_low_vdd
     - counter_miscounts
     - 0
     - met
   * - sf_low_vdd
     - counter_miscounts
     - 0
     - met
   * - fs_high_vdd
     - lsb
     - 112 ps
     - met
   * - fs_high_vdd
     - convert
     - 0.03067 LSB
     - met
   * - fs_high_vdd
     - convert_code
     - 0.8703 LSB
     - met
   * - fs_low_vdd
     - lsb
     - 112.3 ps
     - met
   * - fs_low_vdd
     - convert
     - 0.0008676 LSB
     - met
   * - fs_low_vdd
     - convert_code
     - 0.6198 LSB
     - met
   * - fs_low_vdd
     - counter_miscounts
     - 0
     - met
   * - fs_low_vdd
     - counter_miscounts
     - 0
     - met
   * - ff_rc_high
     - lsb
     - 102.5 ps
     - met
   * - ff_rc_high
     - convert
     - 0.01768 LSB
     - met
   * - ff_rc_high
     - convert_code
     - 0.6935 LSB
     - met
   * - ff_rc_high
     - counter_miscounts
     - 0
     - met
   * - ff_rc_high
     - counter_miscounts
     - 0
     - met
   * - ss_rc_low
     - lsb
     - 134.6 ps
     - met
   * - ss_rc_low
     - convert
     - 0.004323 LSB
     - met
   * - ss_rc_low
     - convert_code
     - 0.6741 LSB
     - met
   * - ss_rc_low
     - counter_miscounts
     - 0
     - met
   * - ss_rc_low
     - counter_miscounts
     - 0
     - met
