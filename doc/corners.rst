Crossed corners
===============

The locked corners pair each process with the supply and temperature that stress it most
(ss_hot, ss_cold, ff_cold and tt). The specification's ranges also allow the crossings below,
where a block could stop working without any locked corner seeing it. Each block's shortest bench
was run once at each crossing, outside CI.

Supply and temperature crossings are project rows on the existing corners, so CI judges them on
every run:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Corner and ``at``
   * - ss, 0 C, VDD 1.62 V, VDDRO 1.98 V
     - ``convert_ss_cold_low_vdd``
     - ss_hot at 0 C
   * - ss, 0 C, VDD 1.98 V, VDDRO 1.50 V
     - every locked row
     - ss_cold itself
   * - ff, 85 C, VDD 1.62 V, VDDRO 1.98 V
     - ``convert_ff_hot``
     - ff_cold at 85 C

A new process or passive corner would run every locked row there, so the process skews (sf, fs)
and the passives against the transistors are corners of ``corners/crossed.toml`` instead, which
holds the channel's lsb, convert and counter benches with their rows and the drawn core. ``make corners`` runs the lsb bench (ring) and the convert bench
(quench, trigger, comparators and counter in a whole conversion) at each of them, and the counter
bench (level shifter and toggle stage 0, two mismatch samples) where VDDRO is 1.98 V. The counter
bench drives the shifter at 1.2 times the rate of the fastest ring, which a ring on a 1.5 V VDDRO
never reaches, so there the counter is judged inside the conversion alone. The script writes the
table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supplies and passives
   * - ``sf_high_vdd``
     - sf, 27 C, VDD 1.98 V, VDDRO 1.50 V
   * - ``sf_low_vdd``
     - sf, 27 C, VDD 1.62 V, VDDRO 1.98 V
   * - ``fs_high_vdd``
     - fs, 27 C, VDD 1.98 V, VDDRO 1.50 V
   * - ``fs_low_vdd``
     - fs, 27 C, VDD 1.62 V, VDDRO 1.98 V
   * - ``ff_rc_high``
     - ff, 0 C, VDD 1.62 V, VDDRO 1.98 V, resistance and capacitance high
   * - ``ss_rc_low``
     - ss, 85 C, VDD 1.62 V, VDDRO 1.98 V, resistance and capacitance low

Results
-------

The channel has no resistor or capacitor of the kit, and the core's extracted capacitance does
not follow the corner, so the passive crossings read as ff_cold and ss_hot. With the ring started
and stopped by STARTED and STOPPED and the compact core, every crossing converts within 0.042 LSB
(sf with VDD 1.62 V and VDDRO 1.98 V), reads each code within 0.87 LSB of its own interval from
SPKN falling to STOP rising (fs with VDD 1.98 V and VDDRO 1.5 V, OFFSET -1), the ring's LSB at
VDDRO 1.8 V is at most 134.6 ps (ss_rc_low), and the counter bench miscounts nowhere.

The convert bench was also run by hand on commit 1e1dcd2 (``signoff sim signoff/levelstamp.toml
convert --corner CORNER``, which adds the crossed temperatures of the project rows to each
corner) at tt, ss_hot, ss_cold and ff_cold. Each code read within 1 LSB of its own interval at
every one of them: tt 0.76 LSB (0 C 0.73, 85 C 0.79), ss_hot 0.67 LSB (0 C 0.55), ss_cold
0.79 LSB (85 C, that is ss with VDD 1.98 V and VDDRO 1.5 V, 0.85) and ff_cold 0.69 LSB (85 C
0.81). One crossing failed in an earlier run:
before toggle stage 0 had its own faster cell, sf with VDD 1.62 V converted 56 LSB off, as ss at
0 C did. With the first ring enable, sf with VDD 1.98 V and VDDRO 1.5 V converted within 0.49 LSB
and its lsb bench gave no figure inside 40 ns (see ``doc/failures.rst``). The crossed supply and
temperature rows of the channel's configuration are judged in CI.

.. include:: corners_table.rst
