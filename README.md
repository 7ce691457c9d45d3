# Athlix

Athlix is a second-order continuous-time delta-sigma modulator for the housekeeping ADC of a
power-management chip. It converts a 0.8 Vpp differential input over a 4 kHz band with a 1.024 MHz
clock (OSR 128), and is built in IHP SG13G2 on sg13_hv MOS at 3.3 V (3.0 to 3.6 V), with its
digital outputs at 1.2 V. It wakes from enable in a few microseconds and draws only leakage when
disabled. The loop is a cascade of two gm-C integrators with 1-bit NRZ feedback into both; the
first transconductor is a square-root linearised core after Popa (CMOS transconductor with
extended linearity range, sections 2 and 3).

The DAC's currents come from a gain cell that follows the transconductor's gm1 over temperature,
so the conversion gain holds from -40 to 125 C when iref comes from a bandgap over an on-chip
resistor.

This tree holds the transistor netlists, the drawn transconductor core (a klayout.db script),
the real-number model of the modulator (`model/athlix_dsm_model.sv`), the sinc3 decimator
(`rtl/athlix_sinc3.sv`) with its OpenROAD flow (`flow/`), their benches and two sign-off
configurations: `signoff/athlix.toml` (kind models, every row of the specification, with the
core simulated from its extraction) and `signoff/athlix_gm_core.toml` (kind analog, the drawn
core alone: DRC, LVS, extraction and its HD3 row). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                  +------------------------------ athlix_dsm (3.3 V) -------------------------------+
  inp, inn ---1k--|-> athlix_int1 --V1--> athlix_int2 --V2--> athlix_cmp --q--> athlix_lsdn --------|--> dout (1.2 V)
                  |   gm_core+gm_cmfb+C1     gm2, C2, CMFB      StrongARM+SR                          |
                  |        ^ Id1                ^ Id2              | q, qb                            |
                  |        +--------- athlix_dac <-----------------+                                  |
  iref, en -------|-> athlix_bias: vbn vbnc vbp vbpc vcm, pre pulse, replica levels, power-down       |
  clk, en --------|-> athlix_lsdn x2 -------------------------------------------------------------- |--> clk_l, en_l
                  +---------------------------------------------------------------------------------+
```

| cell | file | job |
|---|---|---|
| athlix_gm_core | netlist/athlix_gm_core.spice, layout/athlix_gm_core.py | two equal NMOS pairs into square-root circuits, half B swapped, gm set by unequal shifts; output sinks |
| athlix_gm_cmfb | netlist/athlix_gm_cmfb.spice | first integrator's common-mode sense and cmc drive |
| athlix_int1 | netlist/athlix_int1.spice | gm_core, gm_cmfb and C1 = 12 pF floating |
| athlix_int2 | netlist/athlix_int2.spice | degenerated pair, C2 = 15 pF, own common-mode loop |
| athlix_cmp | netlist/athlix_cmp.spice | StrongARM and SR latch, clock gated by en |
| athlix_dac | netlist/athlix_dac.spice | 2.4 uA and 3.0 uA cascoded tails (typical) on vbd, steered by q, tail nodes held low in power-down |
| athlix_lsdn | netlist/athlix_lsdn.spice | thick-oxide inverter pair on vddl |
| athlix_bias | netlist/athlix_bias.spice | bias lines from iref, vcm, pre pulse, replica levels |
| athlix_gain | netlist/athlix_gain.spice | DAC tail bias vbd from two square-law halves, following gm1 over temperature |
| athlix_dsm | netlist/athlix_dsm.spice | the whole modulator |
| athlix_dsm_model | model/athlix_dsm_model.sv | real-number model of athlix_dsm, parameters from block runs |
| athlix_sinc3 | rtl/athlix_sinc3.sv, flow/ | sinc3 decimate-by-128 filter on sg13g2_stdcell, 22-bit words (`doc/decimator.rst`) |

## Interface

| pin | level | notes |
|---|---|---|
| inp, inn | analog, 2.1 V common mode | full scale 0.8 Vpp differential |
| clk | 3.3 V, 1.024 MHz | the comparator decides on the rising edge |
| en | 3.3 V, asynchronous | high converts, low powers down |
| iref | 5 uA into the pin | from a source fed from vdd and switched with en; the gain holds when it is a bandgap voltage over an on-chip rppd |
| dout, clk_l, en_l | 1.2 V | dout changes within 30 ns of the rising clock edge (dout_delay; 1.89 to 2.96 ns at the three corners, extracted core, clean-clone run of ba98299, longer at slow process, 125 C and low supplies, and with small comparator inputs) |
| vdd, vddl, vss | 3.3 V, 1.2 V, ground | |
| rst_n (athlix_sinc3) | 1.2 V | asynchronous chip reset |
| data[21:0], data_strobe, data_ready (athlix_sinc3) | 1.2 V | word every 128 periods; ready from the fourth word after enable |

## Results

The figures below come from the clean-clone `.ci/run` of commit ba98299 (27.1 minutes on 8
cores, 237 tests passed), which ended SIGNOFF PASS for both `signoff/athlix.toml` and
`signoff/athlix_gm_core.toml`, with every fault caught. In the models configuration the core is
simulated from its extraction and every other block from its schematic; signoff's own table
calls such a run schematic, after its weakest netlist. Every block run of the first integrator
holds only its differential output, so its own common-mode loop sets cmc. The datasheet,
`doc/datasheet.rst`, gives the same figures. The clean-clone run of a268ae6, which adds the docs,
the transfer plot and the crossings record, gave the same figures and verdicts in 26.7 minutes.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| wakeup (us) | at most 4 | 2.52 | 3.03 | 3.14 | extracted core | met |
| wakeup_ff_cold (us, own row, ff, 3.6 V, -40 C) | at most 4 | | | 2.71 | extracted core | met |
| wakeup_ff_cold_low_supply (us, own row, ff, 3.0 V, -40 C) | at most 4 | | | 2.25 | extracted core | met |
| pd_current (uA), worst of three clock cases | at most 1 | 0.014 | 0.011 | 0.045 | extracted core | met |
| active_current (uA) | at most 400, tt | 153.2 | | | extracted core | met |
| hd3 and hd3_stretch (dBc) | at most -50 and -60 | -81.5 | -83.3 | -76.7 | extracted core | met |
| hd3_mismatch (dBc), worst of 30 | at most -45, tt | -79.7 | | | extracted core | met |
| cmfb1_pm (deg) | at least 55 | 69.1 | 71.0 | 66.1 | extracted core | met |
| cmfb2_pm (deg) | at least 55 | 78.9 | 81.0 | 77.1 | extracted core | met |
| function_tt, function (%FS) | at most 3 | 0.077 | 0.151 | 0.077 | extracted core | met |
| function_swing (own row) | at most 1.6 | 1.26 | 1.36 | 1.13 | extracted core | met |
| dout_delay (ns, own row) | at most 30 | 2.06 | 2.96 | 1.89 | extracted core | met |
| cmp_offset (mV), sigma of 30 | at most 10, tt | 7.38 | | | schematic | met |
| overrange_foldback (%FS, own row) | at most 1 | 0 | 0 | 0 | extracted core | met |
| overrange_recovery (%FS, own row) | at most 3 | 0.162 | 0.031 | 0.037 | extracted core | met |
| overrange_model (decisions, own row) | at most 8, tt | 7 | | | extracted core and model | met |
| gain_drift (%, own row), bandgap iref | at most 3 (stretch 1) | 0.40 | 0.37 | 0.47 | extracted core, block runs | met |
| gain_drift_mismatch (%, own row), worst of 30 | at most 3, tt | 1.49 | | | extracted core, block runs | met |
| gain_spread (%, own row), g at 27 C against 0.4518 | at most 5 | 0.01 | 1.13 | 1.32 | extracted core, block runs | met |
| sndr (dB), -6 dBFS, 4 kHz | at least 48 at the worst corner | 59.2 | 62.2 | 55.3 | model | met |
| sndr_stretch (dB) | at least 58, gates nothing | 59.2 | 62.2 | 55.3 | model | missed at ff_hot |
| agreement (%FS), model against transistors | at most 3, tt | 0.126 | | | extracted core and model | met |
| agreement_offsets (%FS, own row), 20 mV and 10 mV planted | at most 3, tt | 0.041 | | | extracted core and model | met |
| decim_bench, mismatches on RTL and routed netlist | 0, tt | 0 | | | Icarus | met |
| decim_reset, unknown output bits | 0, tt | 0 | | | Icarus | met |
| flow_route, routing violations | 0, tt | 0 | | | stock OpenROAD flow | met |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 97.6, 0.358 | | | routed netlist, OpenSTA | met |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 99.0, 0.123 | | | routed netlist, OpenSTA | met |
| flow_derate (%) | at least 5 | 5 | | | routed netlist, OpenSTA | met |

The drawn core (`signoff run signoff/athlix_gm_core.toml`, same run): DRC clean, LVS
match, 86,622 um2 as signoff measures it (357.9 by 241.7 um with its guard ring), HD3 after
extraction -81.5, -83.3 and -76.7 dBc at tt, ss_cold and ff_hot, the layout fault caught by LVS.

Five planted faults, each a patch in `tests/cases/faults/` that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| swapped_inner_feedback | the second DAC's outputs swapped in athlix_dsm | wakeup row, 20.1 us, never settled, at every corner |
| dac_inner_tail_long | the second DAC tail drawn 50 um long for 5 um, so the model's Id2 falls | sndr row, 38.8 to 39.9 dB at every corner |
| gain_chain_resistor_short | a chain resistor of the gain cell drawn 5.04 um for 504 um | gain_drift row, 6.3 to 6.5% at every corner |
| gm_core_pair_b_unswapped | pair B's inputs not swapped in the drawn core | LVS of `signoff/athlix_gm_core.toml` |
| data_ready_one_word_early | data_ready rises with the third word | decim_bench row, 5,530 mismatches on the RTL |

Figures that explain them (same run unless named):

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| gm1 (uS) | 1.357 | 1.794 | 0.912 | extracted core, function bench's block run |
| Id1 (uA), fixed 5 uA iref | 1.182 | 1.695 | 0.734 | schematic DAC and gain cell, function bench |
| g = gm1 0.4 V / Id1, fixed 5 uA iref | 0.459 | 0.423 | 0.497 | function bench |
| g at -40, 27, 125 C, bandgap iref | 0.4514, 0.4518, 0.4518 | 0.4567, 0.4569, 0.4570 | 0.4453, 0.4458, 0.4457 | gain bench |
| first and second integrator DC gain | 685, 373 | 683, 357 | 530, 401 | extracted core, function bench |
| cmc in the hd3 run (V) | 1.11 | 1.35 | 0.86 | extracted core, hd3 bench |
| input offset over 30 samples (mV) | sigma 34.0, worst -91.3 | | | extracted core, hd3 bench |
| HD2, worst of 30 samples (dBc) | -61.6 | | | extracted core, hd3 bench |
| comparator offset, worst of 30 samples (mV) | -16.2 | | | schematic, cmp_offset bench, second integrator's load |
| power-down current running, stopped high, stopped low (uA) | 0.014, 0.005, 0.003 | 0.011, 0.004, 0.002 | 0.045, 0.032, 0.030 | extracted core, supply bench |
| vddl current, active and power-down (uA) | 0.050, 0.012 | 0.044, 0.010 | 0.061, 0.015 | extracted core, supply bench |
| input noise, 10 Hz to 4 kHz (uV rms, estimate) | 187.5 | 132.8 | 295.3 | extracted core, sndr bench's .noise run |
| SNDR without the input noise (dB) | 77.2 | 78.0 | 75.0 | model with parameters from the extracted core, sndr bench |
| SNDR, worst of 30 mismatch samples (dB) | 57.7 | | | model, `make sndr-mismatch` recorded on f4240e9 (C2 10 pF) |
| model clip current, V1 and V2 limits | 1.70 uA, 1.57 V, 2.71 V | 2.18 uA, 1.77 V, 2.62 V | 1.25 uA, 1.67 V, 2.78 V | block runs, sndr bench |
| LU.b, worst distance to a substrate tie (um) | 11.2 | | | `make layout-rules` recorded on 5a0f599, drawn core |

The gain over temperature was chosen by a DC comparison of two ways to make it hold
(`make gain-options`, `doc/records/gain_options.csv`, schematic, recorded on f4240e9): a
constant-gm bias of the core left 4.1 to 4.4% of drift (6.5% in the worst of 30 samples), the
gain cell 0.05 to 0.13% (1.2%). The design notes give the reasons.

At the crossings of the specification's ranges (`make crossings`, `doc/records/crossings.csv`,
run on ba98299's netlists, extracted core) every row held: wake-up 2.25 to 3.33 us, power-down
current at most 0.045 uA, HD3 -74.0 dBc or better, common-mode margins 66.4 degrees or more,
comparator offset sigma at most 7.8 mV over 10 samples, gain drift at most 0.67% and gain spread
at most 2.6%. The first pass of that record, with C2 at 10 pF, did not settle at ff, wcs
passives, -40 C, which set C2 to 15 pF.

A long transistor run of the whole modulator (`make long-run`, tt, extracted core, a -6 dBFS
tone at 1250 Hz over 4096 cycles, `doc/records/long_run.csv`, on the netlists of f1ee91d, before
the gain cell, and the model of 146db51) gave sinc3 words within 0.087 %FS of the model's on the
same record. It was not rerun on these netlists. SNDR against input level at ff_hot (model,
`make sndr-level` recorded on 146db51, before the gain cell) is in `doc/records/sndr_level.csv`.

Whole-circuit runs integrate with gear. ngspice now and then stops such a run on a NaN
('timestep too small') at a sharp clock or pre edge, so a stopped run is run once more with the
trapezoidal rule, and once more with gear at half the maximum step; the bench's log says so, and
each stopped run's log is kept. In the run of ba98299 the wakeup deck at ff_hot, at ff and
-40 C (3.6 and 3.0 V) and the positive over-range run at tt finished only at the
third attempt, and the wakeup deck at ss_cold and one agreement run at tt at the second.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`. The locked rows are in
`signoff/athlix.limits.toml` and `signoff/athlix_gm_core.limits.toml`, which the two
configurations include. `.ci/run` runs the tests, builds the core's GDS and extraction and the
decimator's routed netlist (`make flow`), and then runs both configurations. The pending list
holds two rows: the stretch SNDR, missed at ff_hot (55.3 dB against 58, model), and the kit's
wide-line space rules, which the project's own measurement stands beside (a 'tool:' row).

The models configuration simulates the core from Magic's extraction with its parallel units merged
as fingers, its shorted dummies dropped and parasitic capacitors under 1 fF left out
(`scripts/athlix/merge_units.py`, 95% of the capacitance kept); whole-circuit runs then take
half the time. The core's own configuration simulates Magic's netlist as it is.

The whole-circuit benches (wakeup, supply, function, overrange, agreement) drive clk and en
through an inverter pair of the kit's devices (`bench/drivers.spice`) and run as described under
Results; the wakeup and supply decks through `bench/deck.py`.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | every bench at the typical corner and the results table |
| `make test` | the measurement, ideal-loop, layout-rule and HD3-floor tests (pytest) |

Other targets:

| command | what it does |
|---|---|
| `make layout` | the core's GDS, `build/gds/athlix_gm_core.gds`, from `layout/athlix_gm_core.py` |
| `make extract` | Magic's extraction of the core and its merged copy for the models configuration |
| `make sim BENCH=function CORNER=ss_cold` | one bench at one corner |
| `make signoff` | both sign-off runs, as CI runs them |
| `make sweep-hd3` | HD3 and input noise against the halves' ratio and the shifts at three corners |
| `make noise` | input noise of the first integrator (extracted core) at three corners |
| `make headroom` | saturation margins at ss_cold and ff_hot |
| `make transfer` | DC transfer of the transconductor to 2.0 V |
| `make gain-options` | conversion gain over temperature for a constant-gm core bias and for the gain cell |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make layout-rules` | LU.b and the wide-line spaces measured on the core's GDS |
| `make layout-plot` | `doc/athlix_gm_core_layout.png` |
| `make flow` | the decimator through the kit's stock OpenROAD flow, into `build/flow` |
| `make flow-figures` | the flow bench's figures from that build |
| `make sndr-level` | the model's SNDR against input level and its spectrum at ff_hot |
| `make sndr-mismatch` | the model with each of 30 mismatch samples' block parameters |
| `make long-run` | the whole modulator on transistors over 4096 cycles against the model (about 90 minutes) |
| `make wakeup-record` | the slowest node's wake-up at ff_hot |
| `make plots` | the datasheet's plots in `doc/plots/` from the records |

Recorded runs are written to `doc/records/`. The error budget is in `doc/error_budget.rst`, the
design review in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

![athlix_gm_core layout](doc/athlix_gm_core_layout.png)
