Error budget
============

The budget splits SNDR at -6 dBFS (a 1 kHz tone of 0.4 Vpp differential, 141 mV rms) among the
transconductor's HD3, the input noise, the integrators' leakage and the comparator's offset. The
transconductor core's figures are from its extracted layout, the rest of the circuit from the
schematic. The sign-off figures are from the clean-clone ``.ci/run`` of commit fcbd207 (the
analog rows equal those of f1ee91d), and the recorded runs are in ``doc/records``. The SNDR row itself is judged on the real-number model,
which carries every line below as a parameter from block runs at the same corner.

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
     - 170 uV, -58.4 dBc
     - 121 uV, -61.4 dBc
     - 285 uV, -53.9 dBc
     - ``make noise`` recorded on f6fc549's netlists, extracted core, outputs held at vcm, an estimate from .noise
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
   * - SNDR without the input noise (quantisation, HD3, leakage, offsets)
     - 76.4 dB
     - 79.2 dB
     - 73.8 dB
     - model, sndr bench, sign-off run
   * - SNDR (sndr row)
     - 60.0 dB
     - 63.0 dB
     - 55.6 dB
     - model, sndr bench
   * - SNDR, worst of 30 mismatch samples at tt
     - 55.7 dB
     -
     -
     - model, ``make sndr-mismatch`` on 146db51

Noise
-----

The input noise dominates at every corner and binds at ff_hot, where it is 6.1 dB over the plan's
-60 dBc line. The model's SNDR lies about 2 dB above the noise line alone, because the SNDR
counts from 78 Hz (the lowest bins of a 2^16-point record belong to the window's DC lobe) and
the flicker noise between 10 and 78 Hz is left out. It is mostly the flicker noise of the core's output path: each of its devices carries
many times the signal current, because gm1 is the small difference of the two halves. gm1 was set
as high as the range at ss_cold allows (below), which took the ff_hot figure from 365 uV to
309 uV (both on an earlier commit, with the integrator's outputs left open; held at vcm, as now,
ff_hot reads 285 uV). ngspice has no periodic noise analysis, so the clocked loop's own noise is not in these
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

Mismatch
--------

Over the 30 mismatch samples at tt the model's SNDR runs from 55.7 to 60.4 dB
(``doc/records/sndr_mismatch.csv``). The worst sample is set by its input noise (311 uV, against
171 uV nominal), not by HD2 or offset: its SNDR without noise is 75.7 dB. Note that five samples
show a first-integrator DC gain of 8.1 to 70 in the block run with the outputs held at vcm and the
DAC on them, where the nominal circuit reads 994. Their SNDR without noise still reads 68.6 dB or
more, and the lowest of all 30 samples, 64.0 dB, belongs to a sample of normal gain. The cause of
the low gain was not looked into.
