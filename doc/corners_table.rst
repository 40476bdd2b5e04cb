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
     - 120.2 ps
     - met
   * - sf_high_vdd
     - convert
     - 0.01831 LSB
     - met

No figures from sf_low_vdd: its run was stopped before it finished, for lack of time.

No figures from fs_high_vdd: its run was stopped before it finished, for lack of time.

No figures from fs_low_vdd: its run was stopped before it finished, for lack of time.

No figures from ff_rc_high: its run was stopped before it finished, for lack of time.

No figures from ss_rc_low: its run was stopped before it finished, for lack of time.
