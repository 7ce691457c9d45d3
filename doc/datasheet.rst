Athlix datasheet
================

Athlix is a housekeeping ADC for a power-management chip: a second-order continuous-time
delta-sigma modulator (``athlix_dsm``) and a sinc3 decimate-by-128 filter (``athlix_sinc3``).
It converts a 0.8 Vpp differential input over a 4 kHz band with a 1.024 MHz clock and gives a
22-bit word every 7.8 us (8 kHz). It is built in IHP SG13G2, with sg13_hv MOS on 3.3 V for the
analog part and sg13g2_stdcell on 1.2 V for the filter. It is meant to read rail and battery
voltages in bursts: it wakes within 4 us of enable and draws only leakage between bursts.

The first integrator's transconductor is linearised by square-root circuits after Popa (CMOS
transconductor with extended linearity range, sections 2 and 3), which keeps its third-order
distortion near -80 dBc at half full scale. The SNDR is set by the input noise of that
transconductor.

.. code-block:: text

                   +-------------------------- athlix_dsm (3.3 V) --------------------------+
   inp, inn ------>| athlix_int1 --V1--> athlix_int2 --V2--> athlix_cmp --> athlix_lsdn --- |--> dout
                   |      ^ Id1               ^ Id2              |                          |
                   |      +------- athlix_dac <------------------+                          |
   iref, en ------>| athlix_bias: bias lines, vcm, pre pulse, power-down                    |
   clk, en ------->| athlix_lsdn x2 ----------------------------------------------------- |--> clk_l, en_l
                   +------------------------------------------------------------------------+
   dout, clk_l, en_l, rst_n --> athlix_sinc3 (1.2 V) --> data[21:0], data_strobe, data_ready

Where the figures come from
---------------------------

Every figure below names its source. *Extracted* means that the transconductor core was
simulated from its extracted layout and the other blocks from their schematics, with estimated
wire loads. *Schematic* means no extracted block took part. *Model* means the real-number model
(``model/athlix_dsm_model.sv``) with the block parameters simulated at that corner. Unless a
line says otherwise, the figures come from the clean-clone ``.ci/run`` of commit ba98299, which
signed off both configurations (SIGNOFF PASS). The corners are tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C, slow passives) and ff_hot (3.6 V, 125 C, fast passives), with vddl at 1.2, 1.08
and 1.32 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - level
     - function
   * - ``inp``, ``inn``
     - athlix_dsm
     - analog, 2.1 V common mode
     - differential input, full scale 0.8 Vpp (0.4 V peak); MOS gates, driven through 1 kOhm per side in the benches
   * - ``clk``
     - athlix_dsm
     - 3.3 V
     - 1.024 MHz, 50% duty; the comparator decides on the rising edge
   * - ``en``
     - athlix_dsm
     - 3.3 V, asynchronous
     - high converts, low powers down; the clock may run or stop
   * - ``iref``
     - athlix_dsm
     - current
     - 5 uA into the pin from a source on vdd, switched with en; on the chip 1.2 V over an rppd
   * - ``dout``
     - athlix_dsm
     - 1.2 V
     - modulator bit, changes within 30 ns of the rising clock edge (dout_delay; 1.89 to
       2.96 ns at the three corners, extracted core, clean-clone run of ba98299, longer at slow
       process, 125 C and low supplies, and with small comparator inputs), 0 in power-down
   * - ``clk_l``, ``en_l``
     - athlix_dsm
     - 1.2 V
     - clk and en shifted to the logic supply, for the filter
   * - ``vdd``, ``vddl``, ``vss``
     - athlix_dsm
     - 3.3 V, 1.2 V, 0
     - analog supply, logic supply of the shifters, ground
   * - ``rst_n``
     - athlix_sinc3
     - 1.2 V
     - chip reset, asynchronous, active low
   * - ``data[21:0]``
     - athlix_sinc3
     - 1.2 V
     - latest word, unsigned, 2^20 at zero input
   * - ``data_strobe``
     - athlix_sinc3
     - 1.2 V
     - high for one clock period as each ready word is loaded
   * - ``data_ready``
     - athlix_sinc3
     - 1.2 V
     - high from the first settled word until en_l or rst_n falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vddl
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 125 C
   * - clock frequency
     -
     - 1.024 MHz
     -
   * - iref
     -
     - 5 uA
     -
   * - input common mode
     -
     - 2.1 V
     -
   * - differential input
     - -0.4 V
     -
     - +0.4 V

Electrical characteristics
--------------------------

Each row of the specification is listed with the worst and the other corners' figures and its
limit. A row at one corner gives that corner only.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source
   * - SNDR at -6 dBFS, 1047 Hz, over 4 kHz (sndr)
     - 59.2 dB
     - 62.2 dB
     - 55.3 dB
     - at least 48 dB at the worst corner
     - model
   * - SNDR, stretch (sndr_stretch)
     - 59.2 dB
     - 62.2 dB
     - 55.3 dB (missed)
     - at least 58 dB, gates nothing
     - model
   * - Model against transistors, density error at -0.3, +0.1, +0.35 V (agreement)
     - 0.126 %FS
     -
     -
     - at most 3 %FS, tt
     - extracted and model
   * - The same with 20 mV in series with the transconductor's inp and 10 mV with the comparator's (agreement_offsets, own row)
     - 0.041 %FS
     -
     -
     - at most 3 %FS, tt
     - extracted and model
   * - Model against transistors past full scale, running counts of ones (overrange_model, own row)
     - 7
     -
     -
     - at most 8, tt
     - extracted and model
   * - Wake-up from en, every bias and common-mode node within 10 mV (wakeup)
     - 2.52 us
     - 3.03 us
     - 3.14 us
     - at most 4 us
     - extracted
   * - Wake-up at ff, 3.6 V, -40 C and at ff, 3.0 V, -40 C (own rows)
     -
     -
     - 2.71 us, 2.25 us
     - at most 4 us
     - extracted
   * - Power-down current from vdd, worst of clock running, stopped high, stopped low (pd_current)
     - 0.014 uA
     - 0.011 uA
     - 0.045 uA
     - at most 1 uA at ff_hot
     - extracted
   * - Active current from vdd (active_current)
     - 153.2 uA
     -
     -
     - at most 400 uA, tt
     - extracted
   * - Transconductor HD3 at 0.4 Vpp, 1 kHz (hd3, hd3_stretch)
     - -81.5 dBc
     - -83.3 dBc
     - -76.7 dBc
     - at most -50 dBc (stretch -60 dBc)
     - extracted
   * - Transconductor HD3, worst of 30 mismatch samples (hd3_mismatch)
     - -79.7 dBc
     -
     -
     - at most -45 dBc, tt
     - extracted
   * - Phase margin, first integrator's common-mode loop (cmfb1_pm)
     - 69.1 deg
     - 71.0 deg
     - 66.1 deg
     - at least 55 deg
     - extracted
   * - Phase margin, second integrator's common-mode loop (cmfb2_pm)
     - 78.9 deg
     - 81.0 deg
     - 77.1 deg
     - at least 55 deg
     - extracted
   * - Whole circuit, density error at -0.4, 0, +0.4 V against the ideal loop (function_tt, function)
     - 0.077 %FS
     - 0.151 %FS
     - 0.077 %FS
     - at most 3 %FS
     - extracted
   * - Integrator swings over the ideal loop's (function_swing, own row)
     - 1.26
     - 1.36
     - 1.13
     - at most 1.6
     - extracted
   * - Comparator offset, sigma of 30 mismatch samples (cmp_offset, own row)
     - 7.38 mV
     -
     -
     - at most 10 mV, tt
     - schematic
   * - Fall of the reading past full scale, through 0.6, 0.63, 0.82, 1.0 and 2.0 V (overrange_foldback, own row)
     - 0 %FS
     - 0 %FS
     - 0 %FS
     - at most 1 %FS
     - extracted
   * - Density error after return from 2.0 V (overrange_recovery, own row)
     - 0.162 %FS
     - 0.031 %FS
     - 0.037 %FS
     - at most 3 %FS
     - extracted
   * - Clock edge to dout at the 1.2 V pin (dout_delay, own row)
     - 2.06 ns
     - 2.96 ns
     - 1.89 ns
     - at most 30 ns
     - extracted
   * - Gain drift over -40, 27, 125 C, bandgap iref (gain_drift, own row; stretch 1%)
     - 0.40 %
     - 0.37 %
     - 0.47 %
     - at most 3 %
     - extracted
   * - Gain drift, worst of 30 mismatch samples (gain_drift_mismatch, own row)
     - 1.49 %
     -
     -
     - at most 3 %, tt
     - extracted
   * - Gain at 27 C against 0.4518 (gain_spread, own row)
     - 0.01 %
     - 1.13 %
     - 1.32 %
     - at most 5 %
     - extracted
   * - Decimator testbench mismatches, RTL and routed netlist (decim_bench)
     - 0
     -
     -
     - 0
     - Icarus, zero delay
   * - Unknown output bits after reset and after en_l falls (decim_reset)
     - 0
     -
     -
     - 0
     - Icarus, zero delay
   * - Routing violations of the decimator (flow_route)
     - 0
     -
     -
     - 0
     - stock OpenROAD flow
   * - Worst setup and hold slack at slow (1.08 V, 125 C), 5% derate (flow_setup_slow, flow_hold_slow)
     - 97.6 ns, 0.358 ns
     -
     -
     - at least 0
     - routed netlist, OpenSTA
   * - Worst setup and hold slack at fast (1.32 V, -40 C), 5% derate (flow_setup_fast, flow_hold_fast)
     - 99.0 ns, 0.123 ns
     -
     -
     - at least 0
     - routed netlist, OpenSTA
   * - Derate measured on the worst paths (flow_derate)
     - 5 %
     -
     -
     - at least 5 %
     - routed netlist, OpenSTA

The drawn transconductor core (``signoff/athlix_gm_core.toml``) is clean in DRC and LVS and
measures 86,622 um2 (357.9 by 241.7 um with its guard ring). The routed decimator has 1,519
cells and 168 flip-flops in a 23,538 um2 block at 44% utilisation (``make flow``, the RTL
unchanged since fcbd207).

Figures that a user needs beside the rows:

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
     - source
   * - Gain g = gm1 x 0.4 V / Id1 with the bandgap iref (the density at +0.4 V)
     - 0.452
     - 0.457
     - 0.446
     - gain bench, extracted
   * - Gain g with the fixed 5 uA of the other benches
     - 0.459
     - 0.423
     - 0.497
     - sndr bench's block runs, extracted
   * - Id1 with the fixed 5 uA (it follows gm1)
     - 1.18 uA
     - 1.70 uA
     - 0.73 uA
     - sndr bench's block runs, schematic
   * - Input noise, 10 Hz to 4 kHz (estimate from .noise)
     - 187.5 uV rms
     - 132.8 uV rms
     - 295.3 uV rms
     - sndr bench's block runs, extracted
   * - SNDR without the input noise (quantisation, HD3, leakage)
     - 77.2 dB
     - 78.0 dB
     - 75.0 dB
     - model
   * - Input offset, sigma and worst of 30 mismatch samples, untrimmed
     - 34.0 mV, 91.3 mV
     -
     -
     - hd3 bench, extracted
   * - First and second integrator DC gain
     - 685, 373
     - 683, 357
     - 530, 401
     - sndr bench's block runs, extracted
   * - Current from vddl, active and power-down
     - 0.050 uA, 0.012 uA
     - 0.044 uA, 0.010 uA
     - 0.061 uA, 0.015 uA
     - supply bench, extracted

Over the 30 mismatch samples at tt the model's SNDR runs from 57.7 to 59.7 dB
(``make sndr-mismatch``, f4240e9, with C2 of 10 pF, which the 1-bit loop does not see). A long transistor run of the whole modulator with a -6 dBFS
tone at 1250 Hz over 4096 cycles (``make long-run``, tt, extracted core, on the delivered
netlists, with the model of 146db51) gives sinc3 words within
0.087 %FS of the model's on the same record, and a sine-fit SNDR of 84.2 dB against the model's
83.1 dB, both without input noise, because ngspice's devices are silent in a transient run.

The noise is an estimate: ngspice has no periodic noise analysis, so the model carries the
first integrator's .noise density as a seeded input sequence. The SNDR counts noise and
distortion from 78 Hz to 4 kHz, because the window's own lobe takes the lowest four bins of the
2^16-point record.

.. image:: plots/spectrum_ff_hot.png

The spectrum at the worst corner (``make sndr-level``, model, ff_hot, recorded on 146db51,
before the gain cell and the closed-loop block runs, so at a gain of 0.30) shows the tone
at 1047 Hz, a floor set by the input's flicker noise below 1 kHz, and the second-order noise
shaping above the band.

.. image:: plots/sndr_level.png

SNDR against input level at ff_hot (same run) rises by 10 dB for each 10 dB of level, to
55.6 dB at -6 dBFS and 59.8 dB at 0 dBFS, where the gain of 0.30 kept the loop far from
overload. The dynamic range was about 61 dB. These two records were not rerun with the gain
cell, whose gain of 0.50 at ff_hot with the fixed 5 uA raises the signal by 4.4 dB.

.. image:: plots/transfer.png

The transconductor's output current against DC input (``make transfer``, schematic, f4240e9,
the differential output held at zero and the common mode set by the integrator's own loop)
rises monotonically at every corner to 2.0 V, so the reading never folds back.

Conversion gain
---------------

The density at a DC input is ``g x vin / 0.4 V``, with g = gm1 x 0.4 V / Id1. gm1 follows the
carriers' mobility, and the DAC's tails take their gate line from ``athlix_gain``, whose current
follows sqrt(Kp Kn) (iref R)^2 with R a kit rppd, so g is a ratio of rppd resistors when iref is
a bandgap voltage over an on-chip rppd. The figures below assume iref = 1.2 V over a 240 kOhm rppd
at the same corner (gain bench, block runs with the first integrator's common-mode loop closed,
extracted core, the clean-clone ``.ci/run`` of commit ba98299). With a fixed 5 uA the gain
carries the rppd's own temperature and corner spread, as the second table shows.

.. list-table::
   :header-rows: 1

   * - iref = 1.2 V / R_rppd
     - -40 C
     - 27 C
     - 125 C
     - largest change from 27 C
   * - tt process, 3.3 V, typical passives
     - 0.4514
     - 0.4518
     - 0.4518
     - 0.40%
   * - ss process, 3.0 V, wcs passives
     - 0.4567
     - 0.4569
     - 0.4570
     - 0.37%
   * - ff process, 3.6 V, bcs passives
     - 0.4453
     - 0.4458
     - 0.4457
     - 0.47%

The largest change takes the worse of the small-signal gain and the chord from -0.4 to +0.4 V.
Over 30 mismatch samples at tt the drift is at most 1.49% and g at 27 C has a sigma of 3.6%
(gain bench, extracted core), so one trim of the gain at any temperature holds over the range.

.. list-table::
   :header-rows: 1

   * - iref fixed at 5 uA
     - g at 27 C
     - largest change from 27 C
   * - tt
     - 0.459
     - 2.2%
   * - ss_cold set
     - 0.419
     - 2.4%
   * - ff_hot set
     - 0.508
     - 2.1%

The sign-off benches other than the gain bench use the fixed 5 uA, so their figures (the model's
SNDR and the density rows among them) see the second table's gain.

Power-down and wake-up
----------------------

With en low, every mirror gate is pulled to its off rail, the comparator's clock is gated and
dout is 0; the clock may keep running or stop at either level. No node floats. When en rises,
a pre pulse of about 1.8 us drives the large gate nodes to replica levels and shorts each
integrator's outputs to vcm, then releases them. The slowest node at ff_hot is the first
integrator's common-mode control line (cmc) in the run at +0.4 V, within 10 mV after 3.14 us.

.. image:: plots/wakeup_ff_hot.png

The plot (``make wakeup-record``, ff_hot, transistors with the extracted core, f6fc549's
netlists, before the gain cell) shows that node's one-period average against its final value.

Output words and data_ready
---------------------------

``data`` is unsigned: 0 for an input of all zeros, 2^21 for all ones and 2^20 at zero density.
The input is ``vin = (data / 2^20 - 1) x 0.4 V / g``, with g from the table above. Every output
of the filter changes on the falling edge of ``clk_l``. Read ``data`` on the next rising edge,
or on an edge while ``data_strobe`` is high. The filter takes its first sample three falling
edges after ``en_l`` rises, discards the first three words, whose impulse response reaches back
before that sample, and raises ``data_ready`` with the fourth, 512 clock periods after the
release. ``data_ready`` falls at once with ``en_l`` or ``rst_n``. ``doc/decimator.rst`` gives
the details.

Integration notes
-----------------

- Feed iref from a 5 uA source on vdd that is switched off with en, because the reference
  current counts in the power-down current otherwise.
- Feed iref from the bandgap as a voltage over an rppd resistor on the same chip, so that the gain
  holds over temperature and the resistor corners (see Conversion gain). Trim the gain once, at
  any temperature, and the input offset (untrimmed, sigma 34.0 mV) on the chip.
- Drive clk with edges of about 1 ns. The comparator decides on the rising edge, and the filter
  samples dout half a period later. Keep clk running when en rises. The clock may stop during a
  power-down, but a clock started only after the wake-up was not simulated on the transistors.
  The model clips its transfer and its integrators at the transistors' limits from block runs,
  and agrees with them past full scale (overrange_model).
- en_l clears ``data`` together with ``data_ready``. Finish a read before dropping en, because
  a read within a few ns of the fall can catch a mix of old bits and zeros.
- en is asynchronous to clk. The first ready word comes 512 periods after the filter's release,
  about 515 periods after en rises. The filter restarts cleanly after en is low for less than a
  clock period (decim bench, model); such a short pulse was not run on the transistors.
- Keep the input within the 0.8 Vpp full scale plus the offset. Past full scale, up to 2.0 V,
  the reading does not fold back, and it is correct again from 24 cycles after the input
  returns (overrange bench). The model follows the transistors there.
- The real-number model has the ports of ``athlix_dsm`` (inputs, iref and supplies as real) and
  runs in Icarus (iverilog -g2012) or any simulator with real ports. Set its parameters from
  the sndr bench's printed figures at the corner you need. dout goes unknown when vdd, vddl or
  iref lies outside its range while en is high.

Pending
-------

The stretch SNDR of 58 dB is missed at ff_hot (55.3 dB, model), because of the input flicker
noise. The stretch row gates nothing, and the miss is listed in ``signoff/pending``. The kit's wide-line space rules stand beside the
project's own measurement of them (``signoff/pending``, a 'tool:' row).

.. image:: athlix_gm_core_layout.png
