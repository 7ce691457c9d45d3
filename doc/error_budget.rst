Error budget
============

The budget splits SNDR at -6 dBFS (a 1 kHz tone of 0.4 Vpp differential, 141 mV rms) among the
transconductor's HD3, the input noise, the integrators' leakage and the comparator's offset. The
transconductor core's figures are from its extracted layout, the rest of the circuit from the
schematic. The sign-off figures are from the clean-clone ``.ci/run`` of commit f1ee91d; the
recorded runs are in ``doc/records``. The SNDR row itself is judged on the real-number model,
which is not built yet, so the totals here are estimates that combine the lines as uncorrelated
powers.

.. list-table::
   :header-rows: 1

   * - Contributor
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Transconductor HD3 at 0.4 Vpp, 1 kHz
     - -81.5 dBc
     - -83.3 dBc
     - -76.7 dBc
     - hd3 bench, extracted core, sign-off run
   * - Worst HD3 of 30 mismatch samples
     - -79.7 dBc
     -
     -
     - hd3 bench, extracted core, sign-off run
   * - Worst HD2 of 30 mismatch samples
     - -64.6 dBc
     -
     -
     - hd3 bench, extracted core, sign-off run
   * - Input noise, 10 Hz to 4 kHz, thermal and flicker
     - 196 uV, -57.2 dBc
     - 139 uV, -60.2 dBc
     - 309 uV, -53.2 dBc
     - ``make noise`` recorded on 5a0f599, extracted core, an estimate from .noise
   * - Integrator DC gain, first and second
     - 994, 384
     - 1189, 378
     - 561, 380
     - function bench's block runs, sign-off run
   * - Comparator offset (1 sigma, 30 samples)
     - 7.23 mV
     -
     -
     - cmp_offset bench, schematic, sign-off run
   * - SNDR, HD3 and noise combined
     - 57.2 dB
     - 60.2 dB
     - 53.2 dB
     - estimate
   * - SNDR, worst mismatch sample at tt
     - 56.5 dB
     -
     -
     - estimate from the HD2, HD3 and noise lines

Noise
-----

The input noise dominates at every corner and binds at ff_hot, where it is 6.8 dB over the plan's
-60 dBc line. It is mostly the flicker noise of the core's output path: each of its devices carries
many times the signal current, because gm1 is the small difference of the two halves. gm1 was set
as high as the range at ss_cold allows (below), which took the ff_hot figure from 365 uV to
309 uV. ngspice has no periodic noise analysis, so the clocked loop's own noise is not in these
figures. Meeting the stretch bar of 58 dB at ff_hot needs chopping or a larger core.

Leakage
-------

Both integrators keep a DC gain of 378 or more at every corner, three times the oversampling ratio
of 128, with the DAC's output resistance included. An ideal second-order loop then loses well
under 1 dB of quantisation noise to leakage, and the quantisation line (about -85 dBc in the
plan's behavioural run) stays far below the others.

Comparator offset
-----------------

A comparator offset adds a DC term at the loop's quantiser, which the two integrators' gain divides
down at the input; it moves no tone into the band. Its 7.23 mV (1 sigma, at most 15.8 mV in 30
samples) comes from the sign-off configuration's own offset bench, so the model can take it from
the same run.

Offset and full scale
---------------------

The transconductor's input offset over the 30 mismatch samples has a sigma of 37.2 mV (worst
93 mV, hd3 bench, extracted core). gm1 follows the mobility itself, so g = gm1 Vfs / Id1 is 0.45
at tt, 0.60 at ss_cold and 0.30 at ff_hot (function bench). A full-scale input plus a 3-sigma
offset is therefore about 77% of the DAC level at ss_cold, under the 80% the plan allows and the
85% at which the loop overloads. The offset is reported untrimmed. It moves no tone into the
band, but a reading of an absolute voltage carries it.
