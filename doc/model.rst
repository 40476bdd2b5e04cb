Error and noise model
=====================

The model predicts what the channel reads for intervals that are too long, or too many, to
simulate on transistors: the calibrated 60 ns error, the full-scale INL and a code-density test.
It is a short Python module, ``levelstamp/model.py``, whose parameters come from block simulations
of the extracted core at the corner being judged. The command bench ``model``
(``levelstamp/model_bench.py``) runs those simulations, writes the parameters to
``parameters.json`` in its run folder, and prints four figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - ``lsb_error_pct``
     - ``model_lsb``
     - the model's LSB at VDDRO 1.8 V against a whole-channel transistor run at 1.8 V, in %
   * - ``cal_error_lsb``
     - ``calibrated``
     - worst error of 1,000 calibrated 60 ns intervals at each of VDDRO 1.5, 1.65, 1.8 and 1.98 V
   * - ``code_misses``
     - ``model_code``
     - codes of two transistor conversions at the corner's VDDRO, a quarter LSB either side of the
       model's edge of one transition, that differ from the model's code at the measured interval
   * - ``jitter_ps``
     - ``jitter`` (stretch)
     - accumulated ring jitter at 100 ns, an estimate from ``.noise``

Equations
---------

The ring makes one transition a stage delay. Transition *n* (from 1, counted from reset) is placed
at

.. math::

   \tau_n = A + t_d \sum_{k=0}^{n-2} s_{k \bmod 8}

after SPKN falls, where :math:`t_d` is the stage delay, :math:`s_k` is the share of state *k*
(its duration over :math:`t_d`, with a mean of 1) and *A* is the effective start. When STOP rises
an interval *T* after SPKN, both taken where they cross VDD/2 at the channel's pins, the keepers
regenerate the ring to a whole Johnson state, and transition *n* is kept exactly when

.. math::

   \tau_n < T + F_n + \delta_J ,

where :math:`\delta_J` is the jitter and the freeze delay :math:`F_n` is *F* for a transition that
lowers its node and :math:`F + R` for one that raises it. The enable cuts the stages' NMOS and
PMOS at different moments, so *R* is 11 to 63 ps over the corners and VDDRO. The code is the
number of kept transitions, decoded from the frozen state and the count of periods through the
assembler's own ``fine_phase`` and ``raw_code``. The zero-interval code position is
:math:`1 + (F + R/2 - A) / t_d` LSB.
A calibration conversion adds the calibration shift *C* to *F*, and the assembler rescales every
code with ``time_ps`` (one integer rounding), using its ``OFFSET`` and ``CAL_OFFSET`` parameters
from ``rtl/assembler.sv``.

The stage delay is fitted per corner as a quadratic stage rate,

.. math::

   1 / t_d(V) = a + b V + c V^2 ,

through the ring runs at VDDRO 1.5, 1.65 and 1.98 V. The shares, *A*, *F* and *R* are interpolated
linearly in VDDRO between the same runs.

The stage-delay spread is

.. math::

   \frac{\sigma_{t_d}}{t_d} = \frac{\sqrt{\sum_i (\partial I / \partial V_{th,i}\; \sigma_{V_{th},i})^2}}{I_Q + I_{QB}} ,

over the four drivers and four keeper devices of a stage. :math:`\sigma_{V_{th},i}` is the kit's
Pelgrom coefficient for nfet_01v8 or pfet_01v8 over :math:`\sqrt{WL}`, with the nfet's own
geometry factor. The model draws the eight state shares once with a fixed seed from this spread.

The jitter of one transition is the noise charge of both outputs over one stage delay, divided
by their summed drive current,

.. math::

   \sigma_1^2 = \frac{1}{(I_Q + I_{QB})^2} \sum_{Q,\,QB} \int_{10\,\mathrm{MHz}}^{100\,\mathrm{GHz}}
   S_i(f) \left(\frac{\sin \pi f t_d}{\pi f}\right)^2 df ,

and transitions are taken as independent, so after an interval *T*

.. math::

   \sigma_J(T) = \sigma_1 \sqrt{T / t_d} .

Noise below 10 MHz (one over 100 ns) is left out, and ngspice has no periodic noise analysis, so
``jitter_ps`` is an estimate from ``.noise`` and is labelled as one wherever it is printed.

Where each parameter comes from
-------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation (``signoff sim signoff/levelstamp.toml model``)
   * - :math:`t_d`, :math:`s_k`, *A*
     - the channel without its assembler (``benches/model_ring.sp``, core extracted) at VDDRO
       1.5, 1.65 and 1.98 V: mid-rail crossings of T0 to T3 from SPKN, averaged over two whole
       periods after the first, with a 25 ps maximum step
   * - *F*, *R*
     - the same runs, STOP bisected onto the edge at which a falling transition, and then a rising
       one four transitions on, is just kept. Each stop is timed where STOP crosses VDD/2 at the
       channel's pin, after the bench's buf_2 driver, whose delay is averaged over the
       bisection's runs. The kept transitions are counted on the ring nodes over the whole run,
       five stage delays or 2 ns after STOPPED rises, and a crossing that the next crossing of the
       same node undoes counts as none
   * - *C*
     - quench and trigger alone (``benches/model_paths.sp``): SPKN to STARTED and STOP to STOPPED
       in normal mode, the first STOP edge to STARTED in calibration mode, and the calibration stop path from the
       difference of the STOP-to-STOPCLK delays of the two modes
   * - :math:`S_i`, :math:`I_Q`, :math:`I_{QB}`, :math:`\partial I / \partial V_{th}`
     - one ring stage (``benches/model_noise.sp``) with A at VDDRO and AB at ground, both outputs
       held at mid-rail through noiseless 10 ohm resistors; ``.noise`` with a current probe into
       each output, and 10 mV threshold steps of each device
   * - transistor LSB
     - the channel fixture (``benches/fixture.sp``) at VDDRO 1.8 V, T0 rises 2 to 22, as the lsb
       bench takes it

The calibration shift is a difference of two delays of the same trigger into the same loads,
so it is taken from a short block run. The calibration's 16th STOP edge comes after 50 ns, long
enough for both replica inverters to recover, like its first edge after reset.

Make targets
------------

Each target runs the model bench at ``CORNER`` (``tt`` unless given, mapped as ``make sim`` maps
it) unless its parameters are already under ``build/model/``, then runs the model alone and
records its report under ``results/``. The first line of each record is the command that made it,
and a missed limit is recorded before the target fails.

.. list-table::
   :header-rows: 1

   * - Command
     - Record
   * - ``make calib VDDRO=1.5``
     - ``results/calib_CORNER_VDDRO.txt``: one calibration and 1,000 seeded 60 ns intervals at random ring phases
   * - ``make inl``
     - ``results/inl_CORNER.txt``: INL of every code edge over the full scale against the end-point line
   * - ``make density``
     - ``results/density_CORNER.txt``: 100,000 seeded photons uniform over the full scale at the
       corner of each recorded sweep, DNL by fine code against the sweep's

Results
-------

These figures come from the model, with its parameters from the extracted core, in the CI run
on commit 648a476 (``signoff run signoff/levelstamp.toml``, bench ``model`` at every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model LSB at 1.8 V
     - Transistor LSB at 1.8 V
     - ``lsb_error_pct``
     - Zero-interval offset over VDDRO 1.5 to 1.98 V
     - ``cal_error_lsb``
     - ``code_misses``
     - ``jitter_ps`` (estimate)
   * - tt
     - 116.94 ps
     - 116.89 ps
     - 0.04
     - -0.69 to -0.63 LSB
     - 0.82
     - 0
     - 1.84
   * - ss_hot
     - 134.29 ps
     - 134.54 ps
     - 0.19
     - -0.79 to -0.66 LSB
     - 0.78
     - 0
     - 1.75
   * - ss_cold
     - 134.39 ps
     - 134.29 ps
     - 0.07
     - -0.70 to -0.60 LSB
     - 0.87
     - 0
     - 2.66
   * - ff_cold
     - 102.60 ps
     - 102.49 ps
     - 0.10
     - -0.80 to -0.70 LSB
     - 0.75
     - 0
     - 1.64

The assembler subtracts OFFSET = -1 and CAL_OFFSET = -1. The ring is started and stopped by
STARTED and STOPPED, each crossing into VDDRO on an identical NMOS-driven fall, so the
zero-interval offset stays within -0.60 to -0.80 LSB over the corners and VDDRO, and the
calibrated error is within 0.87 LSB at every corner (ss_cold). On transistors, the same CI run's
carry stops read a mean code error of +0.16 to +0.33 LSB against their own intervals over the
corners (``code_offset_lsb`` of the carry bench, which carries 1/16 LSB from its LSB/8 steps),
so the channel's own zero-interval offset there is -0.74 to -0.90 LSB, within 0.16 LSB of the
model at each corner's VDDRO.
``results/model_vddro.csv`` holds the LSB and the calibrated error at seven VDDRO values for each
corner of that run, and ``doc/datasheet.rst`` plots them. The records of the make targets use the
same model: ``results/calib_tt_1.5.txt`` (0.78 LSB), ``results/calib_tt_1.98.txt`` (0.81 LSB),
``results/calib_ff_cold_1.98.txt`` (0.57 LSB), the full-scale INL at tt and 1.8 V in
``results/inl_tt.txt`` (0.17 LSB), and the code density of each corner against the stop sweeps of
the CI run in ``results/density_CORNER.txt``.
