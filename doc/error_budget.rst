Error budget
============

The budget splits SNDR at -6 dBFS (a 1 kHz tone of 0.4 Vpp differential, 141 mV rms) among the
transconductor's HD3, the input noise, the integrators' leakage and the comparator's offset. The
transconductor core's figures are from its extracted layout, the rest of the circuit from the
schematic. Every block run of the first integrator holds only its differential output, so its
own common-mode loop sets the common mode and cmc, as in the closed loop. The sign-off figures
are from the clean-clone ``.ci/run`` of commit ba98299 (27.1 minutes on 8 cores, 237 tests passed, both configurations SIGNOFF PASS), and the recorded runs are in ``doc/records``. The SNDR row itself is judged on
the real-number model, which carries every line below but the DAC's noise as a parameter from
block runs at the same corner.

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
     - -61.6 dBc
     -
     -
     - hd3 bench, extracted core, sign-off run
   * - Input noise, 10 Hz to 4 kHz, thermal and flicker
     - 187.5 uV, -57.5 dBc
     - 132.8 uV, -60.5 dBc
     - 295.3 uV, -53.6 dBc
     - sndr bench's .noise run, extracted core, an estimate from .noise
   * - DAC noise folded into the band
     - about 70 uV, -66 dBc
     -
     -
     - .noise of the gain cell's bench, schematic, tt, an estimate; not in the model
   * - Integrator DC gain, first and second
     - 685, 373
     - 683, 357
     - 530, 401
     - sndr bench's block runs, sign-off run
   * - Comparator offset (1 sigma, 30 samples)
     - 7.38 mV
     -
     -
     - cmp_offset bench, schematic, sign-off run
   * - SNDR without the input noise (quantisation, HD3, leakage, offsets)
     - 77.2 dB
     - 78.0 dB
     - 75.0 dB
     - model, sndr bench, sign-off run
   * - SNDR (sndr row)
     - 59.2 dB
     - 62.2 dB
     - 55.3 dB
     - model, sndr bench
   * - SNDR, worst of 30 mismatch samples at tt
     - 57.7 dB
     -
     -
     - model, ``make sndr-mismatch`` on f4240e9 (C2 of 10 pF)

Noise
-----

The input noise dominates at every corner and binds at ff_hot, where it is 6.4 dB over the plan's
-60 dBc line. The model's SNDR lies about 2 dB above the noise line alone, because the SNDR
counts from 78 Hz (the lowest bins of a 2^16-point record belong to the window's DC lobe) and
the flicker noise between 10 and 78 Hz is left out. It is mostly the flicker noise of the core's
output path: each of its devices carries many times the signal current, because gm1 is the
small difference of the two halves. With the common-mode loop closed in the noise run the figure
rose from 171 to 187.5 uV at tt and from 286 to 295 uV at ff_hot, because the trimmed sinks now
conduct and add their own noise. ngspice has no periodic noise analysis, so the clocked loop's own
noise is not in these figures. Meeting the stretch bar of 58 dB at ff_hot needs chopping or a
larger core.

The DAC's tails now take their gate line from the gain cell, whose square-law halves double the
noise of the reference copies. Tail 1's current noise is 2.2 pA/sqrt(Hz) from 100 kHz to 1 MHz and
0.79 nA rms over 10 Hz to 4 kHz, against 0.58 pA/sqrt(Hz) and 0.27 nA with the tails on vbn (.noise
of ``bench/gain_cell.sp`` with a current sense, tt, schematic). The bitstream folds the part near
fs/2 into the band as white noise, about 50 uV rms referred to the input, and the in-band part
rides on the signal, about 46 uV rms at -6 dBFS. Added to the input noise they cost about 0.6 dB
at tt and less at ff_hot. This is an estimate, and the model does not carry it.

Leakage
-------

Both integrators keep a DC gain of 357 or more at every corner, nearly three times the
oversampling ratio of 128, with the DAC's output resistance included. An ideal second-order loop
then loses well under 1 dB of quantisation noise to leakage, and the quantisation line (about
-85 dBc in the plan's behavioural run) stays far below the others.

Comparator offset
-----------------

A comparator offset adds a DC term at the loop's quantiser, which the two integrators' gain divides
down at the input; it moves no tone into the band. Its 7.38 mV (1 sigma, at most 16.2 mV in 30
samples, with the second integrator's capacitive load) comes from the sign-off configuration's own
offset bench, so the model can take it from the same run.

Offset and full scale
---------------------

The transconductor's input offset over the 30 mismatch samples has a sigma of 34.0 mV (worst
91.3 mV, hd3 bench, extracted core). The DAC current now follows gm1 over temperature, so
g = gm1 Vfs / Id1 is 0.452, 0.457 and 0.446 at tt, ss_cold and ff_hot with iref = 1.2 V over a kit
rppd (gain bench), and 0.459, 0.423 and 0.497 with the fixed 5 uA of the sign-off benches, which
then carries the rppd's own corner spread (function bench). A full-scale input plus a 3-sigma
offset is therefore at most 63% of the DAC level, well under the 80% the plan allows and the 85%
at which the loop overloads. The offset is reported untrimmed. It moves no tone into the band,
but a reading of an absolute voltage carries it.

Mismatch
--------

Over the 30 mismatch samples at tt the model's SNDR runs from 57.7 to 59.7 dB
(``doc/records/sndr_mismatch.csv``). The worst sample is set by its HD2 (K2 = 0.0073/V, so its
SNDR without noise is 62.7 dB), with input noise of 186 uV like the others. With the outputs
held at vcm, five samples had shown a first-integrator DC gain of 8 to 70 and the worst input
noise 311 uV; with the common-mode loop closed every sample's DC gain lies between 643 and 719 and
its noise between 179 and 196 uV.
