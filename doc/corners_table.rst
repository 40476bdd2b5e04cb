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
     - 120.1 ps
     - met
   * - sf_high_vdd
     - convert
     - 0.4861 LSB
     - met
   * - sf_low_vdd
     - lsb
     - 120.2 ps
     - met
   * - sf_low_vdd
     - convert
     - 0.02718 LSB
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
     - 109.6 ps
     - met
   * - fs_high_vdd
     - convert
     - 0.03487 LSB
     - met
   * - fs_low_vdd
     - lsb
     - 109.8 ps
     - met
   * - fs_low_vdd
     - convert
     - 0.02591 LSB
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
     - 98.69 ps
     - met
   * - ff_rc_high
     - convert
     - 0.01056 LSB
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
     - 131.6 ps
     - met
   * - ss_rc_low
     - convert
     - 0.05699 LSB
     - met
   * - ss_rc_low
     - counter_miscounts
     - 0
     - met
   * - ss_rc_low
     - counter_miscounts
     - 0
     - met
