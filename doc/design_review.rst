Design review
=============

The plan was reviewed before circuit work by reviewers who had only the specification and the
plan, and a second set of cases was raised later from the same two documents. The table keeps
each fault that held for the plan, its severity, the fix taken in this design and what covers
it now. A case whose part is not built yet stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR1
     - With the input at 1.65 V common mode, pair B's tail has no room for a cascode, and HD3
       tuned at tt reads 3 dB worse at ss_cold.
     - blocking
     - Input common mode 2.1 V. The tail ratio of the two halves and the pair overdrive were
       chosen by an HD3 sweep at all three corners, on the worst corner's figure.
     - Row ``hd3`` at every corner; ``make sweep-hd3`` (``doc/records/hd3_sweep*.csv``);
       ``make headroom`` (``doc/records/headroom.csv``).
   * - DR2
     - beta rises 1.5 times at -40 C, so a full-scale input plus offset overloads the loop.
     - blocking
     - In this core gm1 follows beta itself (K0 times a resistor-set shift), so gm1 was set
       from the ss_cold figure: g = 0.46 at tt, 0.61 at ss_cold and 0.31 at ff_hot. Full scale
       plus a 3-sigma offset reaches 77% of the DAC level at ss_cold (offset sigma 37.2 mV, hd3
       bench, clean-clone run of f1ee91d).
     - Rows ``function`` and ``function_tt`` convert -0.4, 0 and +0.4 V at every corner; the
       hd3 bench prints the input offset of every mismatch sample.
   * - DR3
     - Beyond full scale the transfer folds back, so an over-voltage reads as normal.
     - serious
     - Equal halves steer fully at the same input, so the transfer rises monotonically to about
       1.2 V (tt) and then clips; it never falls back (see R7).
     - ``make transfer`` (``doc/records/transfer.csv``) to 2.0 V at three corners; own rows
       ``overrange_foldback`` and ``overrange_recovery`` on the whole circuit at every corner.
   * - DR4
     - Square-root mismatch gives HD2 and offset far above budget, and a model without HD2
       hides it.
     - serious
     - Output-path devices of 1,000 um2 and more, pairs of 2,120 um2.
     - Row ``hd3_mismatch`` (30 seeds); the hd3 bench prints ``hd2_dbc`` and ``offset_mv`` for
       each sample. The model carries signed K2 and the input offset from the sndr bench's
       block runs; ``make sndr-mismatch`` runs the model with each sample's parameters (worst
       55.7 dB, model, 146db51).
   * - DR5
     - The decimator has no usable enable.
     - serious
     - ``athlix_lsdn`` gives ``en_l``; the decimator's enable rule is written in
       ``doc/decimator.rst``.
     - Rows ``decim_bench`` and ``decim_reset`` (RTL and routed netlist); en at random clock
       phases in ``bench/decim_tb.sv``.
   * - DR6
     - The core's flicker noise breaks the noise line at ordinary device sizes.
     - serious
     - Large core devices, and degenerated output sinks, whose noise reaches the outputs in
       full.
     - ``make noise`` (``doc/records/noise.csv``), an estimate from .noise; the noise line of
       ``doc/error_budget.rst``.
   * - DR7
     - The core's current share cannot cover full scale at ss_cold.
     - serious
     - Core at two 10 uA tails; the whole modulator's current is in row ``active_current``.
     - Row ``active_current``; ``make transfer`` at ss_cold.
   * - DR8
     - A 128-cycle density is set by the integrator's end state.
     - serious
     - Every density is charge-balanced with V1 read at the window's bounding clock edges.
     - ``tests/test_density.py`` (an ideal loop with a known 2% gain error, both signs).
   * - DR9
     - Large square-root gate nodes do not wake within 4 us.
     - serious
     - The pre pulse (about 1.8 us, timed by a reference current) drives every square-root gate
       to a replica level, which runs at ten times the quiescent current during the pulse, and
       shorts each integrator's outputs.
     - Row ``wakeup`` at every corner (met: 2.51, 3.04 and 3.15 us at tt, ss_cold and ff_hot,
       extracted core, clean-clone run of f1ee91d).
   * - C1
     - The charge-balanced density passes with the inner feedback wired the wrong way, because
       the correction removes any bit pattern's error while V1 does not clip.
     - serious
     - The function bench prints the uncorrected densities, and the peak V1 and V2 inside the
       window against the ideal loop run with the same block figures.
     - Row ``function_swing`` (own row, at most 1.6 times the ideal loop's swing; 1.11 to 1.35
       measured in the clean-clone run of f1ee91d). The planted fault ``swapped_inner_feedback``
       swaps op2 and on2 and is judged by the wakeup row, which it fails at every corner (20.1 us,
       never settled, same run). ``tests/test_loop.py`` and ``tests/test_function_bench.py`` show
       the density passing and the swing failing on the ideal loop.
   * - C2
     - The decimator misses a power-down when the clock stops or en is low for less than two
       clock periods, and then mixes old and new samples.
     - serious
     - Rule written for the decimator: en_l low clears the synchroniser, the filter and
       data_ready at once, and they are released synchronously on clk_l; its bench gets
       stopped-clock and short en-low cases.
     - Row ``decim_bench``: the clock stopped high and low during a power-down, and en low for
       less than one period.
   * - C3
     - A short power-down does not re-arm a one-shot pre pulse, so the second wake-up misses
       4 us, and a bench that enables once cannot see it.
     - serious
     - The pre timer's capacitor is discharged by en low at once, so every rising en gives a
       full pulse.
     - Row ``wakeup``: the bench enables twice, with 300 ns off between, and reports the worse.

Review of the first circuit
---------------------------

The landed first circuit was reviewed in the same way, with cases run on its netlists at corners
and conditions that the benches did not use. Each finding is mended at its cause and keeps its
failing case in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - Power-down with the clock stopped high drew 188.8 uA at ff_hot, because the comparator's
       enable latch rested between its states with no clock edge.
     - blocking
     - en low resets the enable synchroniser's master and slave latches directly (they took a
       clocked reset before), and the SR output latch as before; the sets stay clocked, so release
       is synchronous. A gated clock pulse running when en falls is cut about 0.8 ns later;
       q and qb are held by en at once, so the cut decision never reaches the DAC.
     - Row ``pd_current``: the supply bench prints ``pd_running_ua``, ``pd_stopped_high_ua`` and
       ``pd_stopped_low_ua`` and judges the worst (0.043 uA at ff_hot with the clock running,
       0.031 uA stopped high, extracted core, clean-clone run of f1ee91d).
   * - R2
     - Wake-up at ff, 3.6 V, -40 C never settled: the second integrator's common mode moved
       10 to 50 mV with the bit pattern, because V2 swung close to the sense pairs' linear range.
       The crossings run later showed the same at ff, 3.0 V, -40 C (8.58 us), where the common
       mode sat 25 to 45 mV high and moved with V2's swing.
     - blocking
     - C2 raised from 5 pF to 10 pF. The 1-bit loop ignores V2's scale, so the swing halves and the
       loop is unchanged. The common-mode loop's controlled loads now carry 3.5 of the 7.5 uA a
       side (1.5 before), which gives that loop 2.3 times the gain.
     - Own rows ``wakeup_ff_cold`` (ff_hot with temp -40 C, 2.67 us) and
       ``wakeup_ff_cold_low_supply`` (ff_hot with temp -40 C and vdd 3.0 V, 2.23 us), extracted
       core, clean-clone run of f1ee91d; ``make crossings``.
   * - R3
     - The wake-up figure took whole periods and read 3.91 us for a node 13.5 mV off at 4 us.
     - serious
     - Bias nodes are judged by their value and common-mode nodes (``cm*``) by a centred one-period
       moving average; the figure is the interpolated last instant outside 10 mV.
     - ``tests/test_wakeup.py``: 2.0 V with tau 0.8 us reads 4.24 us within 0.02 us, tau 1.6 us
       reads twice that, a missing node fails.
   * - R4
     - Nodes floated in power-down, and 1 TOhm on every node hid it.
     - serious
     - Pull-downs with en low on v1p, v1n, cmc's sense sources (gm_cmfb), fp, fn (core), the replica
       sinks' gates kga, kgb (bias), the comparator's tail and the DAC's tail-to-cascode nodes; the
       core also pulls its pair sources, square-root gates and copies' drains to vdd and its
       sink-bias diodes to vss, because the extracted core's power-down operating point did not
       converge at -40 C without them. No deck has ``.option rshunt``. The core and the DAC gained
       an ``en`` port, the DAC a ``vdd`` port.
     - Every whole-circuit bench starts in power-down at every corner, without the shunt.
   * - R5
     - Clock, enable and the reference switch came from ideal sources.
     - serious
     - ``bench/drivers.spice``: an inverter pair of sg13_hv devices on its own vdd-level supply
       drives clk and en in every whole-circuit bench; the reference switch takes its gate from the
       driver's inverted enable. At -40 C ngspice now and then stops these decks on a NaN; a
       stopped run is run again with the trapezoidal rule (``bench/deck.py``,
       ``scripts/athlix/modulator.py``, see the design notes).
     - wakeup, supply, function and overrange benches.
   * - R6
     - The pairs ran 10 and 7 uA with equal K0, so IP1 K01 = IP2 K02 did not hold.
     - serious
     - Equal halves (both tails 10 uA, both pairs 20/106 um), gm set by shifts of 32 and 21.5 um.
       Every point of the recorded sweep keeps the condition; ratios 0.8 and 0.7 lost 13 dB or
       more of HD3. Full scale plus 3 sigma of offset is 77% of the DAC level at ss_cold.
     - ``make sweep-hd3`` (``doc/records/hd3_sweep.csv``); rows ``hd3`` and ``hd3_mismatch``.
   * - R7
     - The slope rises past full scale while the netlist and DR3 said it flattened.
     - serious
     - The netlist comment now gives what ``doc/records/transfer.csv`` shows: slope 1.38 to 1.6 uS
       up to about 1.0 V at tt, clipping near 1.2 V at 1.41 Id1, monotonic to 2.0 V at every
       corner. The loop overloads past about 0.82 V at tt and recovers.
     - ``make transfer``; own rows ``overrange_foldback`` and ``overrange_recovery`` (fold-back 0
       at every corner, recovery 0.016, 0.226 and 0.062 %FS at tt, ss_cold and ff_hot, clean-clone
       run of f1ee91d).
   * - R8
     - The comparator offset came from a deck that CI never ran.
     - serious
     - ``bench/cmp_offset.sp`` bisects the first decision after enable over ten alters; the
       sign-off configuration runs it over 30 seeds. ``bench/blocks/`` and its shell runners are
       deleted; no other documented figure came from them.
     - Own row ``cmp_offset`` (sigma of 30 samples, at most 10 mV; 7.23 mV, worst of 30 samples
       -15.8 mV, schematic, clean-clone run of f1ee91d).

Review of the revised plan
--------------------------

The plan with the changes above (new ``en`` ports on the core and the DAC, the pull-downs, the
drivers, equal halves, the offset and over-range benches, the drawn core) was reviewed by a
reviewer who had only the specification and the changed plan, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken, or reason for none
     - Covered by
   * - P1
     - With equal halves gm1 goes with beta times the shift resistor, not its square root, so g
       at ss_cold was estimated at 0.88.
     - blocking
     - Confirmed in direction, smaller in size: gm1 is +32% and -33% from tt at ss_cold and
       ff_hot in the sweep (the plan's square-root-of-beta figures were +24% and -21%). gm1 was
       set from the ss_cold figure: g is 0.46, 0.61 and 0.31 at tt, ss_cold and ff_hot.
     - ``doc/records/hd3_sweep.csv``; rows ``function`` at ss_cold (full scale converted).
   * - P2
     - Output-path mismatch eats the loop's range.
     - serious
     - Measured, not estimated: input offset sigma over 30 seeds is taken into the range check;
       full scale plus 3 sigma is 77% of the DAC level at ss_cold.
     - hd3 bench's ``offset_mv`` over 30 samples.
   * - P3
     - Clocked power-down current and the bench drivers' current could reach the 1 uA limit.
     - serious
     - The drivers have their own supply; the comparator's power-down is a few nA with the
       clock running.
     - Row ``pd_current`` with the clock running.
   * - P4
     - A tail pulled to vss with the comparator's inputs up conducts.
     - serious
     - The inputs are the second integrator's outputs, pulled to vss by the same en; vcm falls
       to vss with its divider cut. Stated beside the device.
     - Row ``pd_current`` (all three clock cases).
   * - P5
     - An en-low pulse shorter than a clock period is missed by the decimator's synchroniser.
     - serious
     - Already the decimator's rule: en_l clears its synchroniser, filter and data_ready
       asynchronously.
     - Row ``decim_bench`` (en low for less than one period).
   * - P6
     - The DAC runs on raw en while the comparator waits for its synchroniser, so V2 could run
       away before the first decision.
     - minor
     - The pre pulse (about 1.8 us) shorts both integrators until the comparator runs; the
       measured swings stay within the ideal loop's.
     - Row ``function_swing`` and the wakeup bench.
   * - P7
     - A short en-low may not re-arm pre.
     - minor
     - Already mended (case C3): en low discharges the timer.
     - Row ``wakeup`` (second enable after 300 ns off).
   * - P8
     - The bench reference switch's polarity and drive.
     - minor
     - The switch is a PMOS at the mirror's output, gated by the driver's inverted enable, and the
       bench source is off in power-down.
     - Row ``pd_current``.
   * - P9
     - Stale text, benches without rows, CI time.
     - minor
     - Rows added for the new benches; the over-range levels were shortened to 24 cycles and
       the return to 64, and the whole-circuit runs use trtol = 20 (same bits as the 5 ns step
       over 30 cycles, V1 within 40 uV), so CI stays near 20 minutes on 8 cores.
     - ``.ci/run`` time: 14.1 minutes on 8 cores for the clean-clone run of f1ee91d.

Review of the model and decimator plan
--------------------------------------

The plan's changes for the model and the decimator (the new ``data_strobe`` port, the filter's
word span and data format, the model's ports, equations, noise and parameter runs, and the
sndr and agreement benches) were reviewed by a reviewer who had only the specification and
those changes, with scratch calculations and simulations of its own. Findings M2 and M5 rest
on wording of the plan that the benches do not share; the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken, or the reason for none
     - Covered by
   * - M1
     - The model's integrators have no limits. If en rises while the clock is stopped and the
       clock starts 20 periods after the wake-up, an unbounded loop takes 883 cycles to recover
       (normalised loop), so words 4 to 7 would be wrong with data_ready high.
     - moderate
     - At first none. The model now clips its transfer and its integrators at the
       transistors' limits from block runs (R11 below). The datasheet still asks for the clock
       to run when en rises.
     - Datasheet, integration notes; rows ``function_swing`` and ``overrange_model``.
   * - M2
     - Input noise not taken per corner; a current-sensed .noise used as a voltage; the flicker
       sources start at zero and reach only 55% of their variance (1 Hz pole) in a record.
     - moderate
     - The first two do not hold: the sndr bench runs .noise at each corner, and ngspice's
       ``inoise_spectrum`` is already referred to the input in volts. The third held: each
       flicker source now starts from its stationary spread (commit 146db51).
     - ``tests/test_model.py`` (the model's noise against its density, white and with flicker).
   * - M3
     - A cubic fitted at 0.2 V peak is carried to the DC agreement inputs; a fifth-order
       residue of a -50 dBc transconductor would give 2.5% of full scale at +0.35 V.
     - moderate
     - None. The core's HD3 is -77 to -83 dBc, and the agreement row reads 0.03 %FS at -0.3,
       +0.1 and +0.35 V on the transistors.
     - Row ``agreement``.
   * - M4
     - Zero-delay simulation of the routed netlist can race where a flop sits deeper in the
       clock tree than the one feeding it.
     - moderate
     - None in the bench: the routed netlist ran every case with no mismatch. The netlist is
       not simulated with its delays (no SDF), so timing is left to the flow bench's OpenSTA
       runs.
     - Rows ``decim_bench`` (routed netlist) and ``flow_*``.
   * - M5
     - The plan's "every other bin" reads as alternate bins and would halve the noise.
     - minor
     - Wording only: the measurement counts every bin from 5 to 256 but the tone's nine.
     - ``tests/test_sndr.py`` (a known sine and noise, and a doubled noise reading 6 dB less).
   * - M6
     - The agreement row compares charge-balanced densities, corrected with the model's own
       C1 and Id1, not the raw means.
     - minor
     - Kept, as the plan's DR8 requires, and the raw means and their difference are printed
       beside them.
     - Row ``agreement``; figures ``raw_error_pct_*``.
   * - M7
     - en_l clears ``data`` asynchronously, so a read a few ns after en falls can catch a mix of
       old bits and zeros.
     - minor
     - Kept: ``data`` falls with ``data_ready``. The datasheet tells the chip to finish its
       read before it drops en.
     - Datasheet, integration notes.

Review of the delivered modulator
---------------------------------

The delivered tree was reviewed on a clean clone, from its netlists, benches, model and records
and from block runs at conditions the benches do not use. Every locked row held; the findings
below are about what the rows did not see. Figures come from the clean-clone ``.ci/run`` of commit ba98299 (27.1 minutes on 8 cores, 237 tests passed, both configurations SIGNOFF PASS) unless
they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R9
     - The model takes GM1 (vin + OFFSET) and decides sign(V2 + CMP_OFFSET), but the block
       runs handed it the input that nulls the output and the comparator's trip point, both of
       the opposite sign. A sample with 52 mV of offset read 13 %FS apart at 0 V. The harmonic
       block's DC sweep also took its first point at the tone source's value, so its gm1 was
       half and the offset twice the true one.
     - serious
     - OFFSET is the output current at zero input over gm1, CMP_OFFSET the negative of the
       trip point. The tone now has its own source beside the swept one.
     - ``tests/test_model_offsets.py``: 20 mV in series with inp reads OFFSET = +20.0 mV, 10 mV
       in series with the comparator's inp reads CMP_OFFSET = +10.06 mV (tt, schematic). Own
       row ``agreement_offsets``: both sources in the whole circuit and the block runs alike,
       0.041 %FS at tt (model and transistors with the extracted core), with the model's
       OFFSET read as +20.0 mV and CMP_OFFSET as +10.06 mV.
   * - R10
     - Every first-integrator block run held both outputs at vcm with ideal sources, so cmc had
       no error to act on and rested at 0.39 V at tt (0.23 to 2.89 V over 30 samples) with
       the trimmed sinks off.
     - serious
     - Only the differential output is held (a 0 V source between the outputs, whose current
       is the differential output current). The circuit's own loop sets the common mode. Each
       such run prints cmc and the saturation margins of the core's sinks and cascodes (found
       by their nets, so the schematic and the extraction read alike) and fails when cmc leaves
       0.6 to 2.0 V or a margin falls under 50 mV. The bias block's pre is held low in these DC
       runs: a plain operating point otherwise settled at ff_hot with pre half on and the bias
       lines off.
     - ``bench/held.py`` (hd3 in both configurations), the model's block runs in
       ``scripts/athlix/model.py`` and ``modulator.py``, ``bench/gain.py``, ``make noise``,
       ``make headroom``; ``tests/test_held.py``. At tt cmc reads 1.10 to 1.14 V over the 30
       samples of the hd3 bench; their worst HD3 is -79.7 dBc and HD2 -61.6 dBc, the offset
       sigma 34.0 mV (extracted core). ``make noise``, ``make sndr-mismatch`` (worst 57.7 dB,
       model, f4240e9) and the error budget were redone with the closed loop.
   * - R11
     - The model's transfer is a cubic without a clip and V1, V2 are unbounded, so after 2.0 V
       the model stayed at +1 about 100 cycles longer than the transistors.
     - serious
     - The model clips GM1's current at ICLIP1 and limits V1 and V2 at V1_LIMIT and V2_LIMIT,
       each from a DC block run at the same corner (1.70 uA, 1.57 V and 2.71 V at tt).
     - Own row ``overrange_model``: the running counts of ones of model and transistors on the
       over-range schedule differ by at most 7 decisions at tt, both signs; the limit is 8 (6 at
       ss_cold and 11 at ff_hot, printed, not judged). ``tests/test_model.py`` shows the
       unlimited model still stuck after the return.
   * - R12
     - g = gm1 0.4 V / Id1 fell from 0.60 at ss_cold to 0.30 at ff_hot, because gm1 follows
       the carriers' mobility and Id1 was a plain copy of iref.
     - serious
     - The DAC's tails take their gate line from ``athlix_gain``, whose current follows
       sqrt(Kp Kn) (iref R)^2, so g becomes a ratio of rppd resistors when iref comes from a
       bandgap over an rppd. The choice against a constant-gm bias of the core is in the design
       notes, with ``make gain-options``.
     - Own rows ``gain_drift``: 0.40, 0.37 and 0.47% at tt, ss_cold and ff_hot, 1.49% in the
       worst of 30 samples; ``gain_spread``: at most 1.3%. Fault ``gain_chain_resistor_short``
       (6.3 to 6.5% of drift at every corner).
   * - R12a
     - The comparator-offset bench loaded the comparator with 5 pF, where the second
       integrator presents 10 pF and 0.5 pF a side.
     - minor
     - The bench's load is the second integrator's: C2 as two anti-parallel cmim halves, its
       common-mode capacitors and wire loads, 38 MOhm differential.
     - Row ``cmp_offset``: sigma 7.38 mV, worst -16.2 mV (30 samples).
   * - R12b
     - The comparator's stack nodes mbm, sqm, spm, snm, bm1 and bm2 float in power-down, and
       msm, gm and ssm whenever the clock stops on the side that cuts them off.
     - minor
     - Each is held by a minimum device to the rail that its other side reaches, so no path
       from vdd to vss opens with the clock running, stopped high or stopped low.
     - Row ``pd_current`` (0.045 uA at ff_hot, clock running; 0.032 and 0.030 uA stopped high
       and low).
   * - R12c
     - The over-range bench read 16-cycle raw densities, whose one-bit step is 14 %FS against
       the 1 %FS limit, and skipped the overload onsets (0.63 V at ss_cold, 0.82 V at tt).
     - minor
     - The levels are 0.6, 0.63, 0.82, 1.0 and 2.0 V. Each reading is the charge-balanced
       density over 32 cycles, held within +-1, which resolves a long reading to well under
       1 %FS; the raw density is printed beside it. A window in which one bit is under 1 %FS
       would need 222 cycles a level at g = 0.45 and about five times the CI time of the bench,
       so it was not taken.
     - Row ``overrange_foldback``; ``tests/test_overrange.py`` (0.6 and 0.63 V resolved within
       0.2 %FS on an ideal loop).
   * - R12d
     - The datasheet gave 3 ns for dout, the decimator guide 30 ns, and no bench measured it.
     - minor
     - The function bench measures the longest delay from a rising clk edge to the change of
       dout at the 1.2 V pin.
     - Own row ``dout_delay``: 2.06, 2.96 and 1.89 ns at tt, ss_cold and ff_hot against 30 ns;
       ``tests/test_density.py``.
   * - R12e
     - The bias block's vcm divider comment (660 kOhm, 2.5 uA) does not compute, and the HD3
       sweep records' headers named points other than the delivered one.
     - minor
     - The comment gives the two 356 kOhm halves and 4.6 uA at 3.3 V (operating point at tt).
       The records' headers were corrected by hand and say so.
     - ``netlist/athlix_bias.spice``; ``doc/records/hd3_sweep*.csv``.
   * - R12f
     - README and datasheet gave dout 3 ns after the edge without conditions, and at ss, 125 C
       and low supplies it is longer.
     - minor
     - Both state the 30 ns bound and the three corners' figures.
     - README and datasheet pin tables.

Review of the gain cell
-----------------------

The changed plan for the gain over temperature (the gain cell, its rows and the rejected
constant-gm bias) was reviewed by a reviewer who had only the specification and that plan, by
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix taken, or the reason for none
     - Covered by
   * - G1
     - With a fixed 5 uA, g goes as 1/R of the rppd: 0.418 at wcs and 0.511 at bcs, outside the
       5% spread, and further at the passives-against-transistors crossings.
     - serious
     - The rows take iref as 1.2 V over a kit rppd at the bench's corner, as the chip makes it,
       and say so; the gain bench prints every figure with the fixed 5 uA beside them
       (``gain_spread_fixed_pct`` 7.3% at ss_cold and 12.3% at ff_hot). The datasheet
       states which iref its gain figures assume. The crossings record runs the gain bench too.
     - Rows ``gain_drift``, ``gain_spread``; ``make crossings``.
   * - G2
     - gm1 from +-10 mV alone misses a cubic residue that moves the chord gain to full scale.
     - minor
     - The bench also takes the chord over +-0.4 V at each temperature, and the row takes the
       worse drift of the two.
     - ``gain_drift_full_pct``; ``tests/test_gain_bench.py`` (a cubic that only the chord sees).
   * - G3
     - Id1 and Id2 now span about 1.4 to 3.4 uA of common-mode sink over the corners, so V1
       grows at -40 C and the common-mode loops see other currents than before.
     - minor
     - The cmfb bench feeds the DAC from the gain cell, the function bench measures Id2 and the
       swings against the ideal loop, and the crossings include ff at -40 C. There the second
       integrator's common mode failed to settle with the wcs passives, so C2 went from 10 to
       15 pF (design notes).
     - Rows ``cmfb1_pm``, ``cmfb2_pm``, ``function_swing``, ``wakeup_ff_cold``; ``make crossings``.
   * - G4
     - vbd follows vbn's error doubled, so it settles later than vbn.
     - minor
     - vbd is one of the wake-up bench's bias nodes.
     - Row ``wakeup`` at every corner.
   * - G5
     - The DAC tail noise that matters is near fs/2, where D folds it into the band, not the
       in-band figure.
     - minor
     - The error budget carries the DAC's noise as an estimate from .noise of the gain cell's
       bench; the model does not carry it.
     - ``doc/error_budget.rst``.
