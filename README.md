# REAPIA

REAPIA is a chopper-stabilised, capacitively coupled instrumentation amplifier for
the digital-diagnostics channel of an optical transceiver, in SKY130 at 1.8 V. It
amplifies the monitor-photodiode and laser-bias sense voltages by 1 to 32 into the
2 pF sampling load of an incremental ADC that averages over whole chop periods. It
sleeps between measurement slots and wakes to within 0.1% of its final output.

No pseudo-resistor or DC servo biases the OTA inputs: the input nodes are reset to
the common mode while enable rises, with the input and feedback choppers neutral,
and then float for the slot. The output chopper CH3 sits at the sources of both
cascode pairs of the folded-cascode OTA, so the input pair and both current-source
pairs are chopped. The gain is Cin/Cfb, set by a binary-weighted MIM array. A test
mode puts the reference ladder's 1/64 step on the input capacitors; the sequencer
reapia_seq (SystemVerilog) steps the codes for the production tester, and a header
block cuts its supply in sleep. The datasheet, [doc/datasheet.md](doc/datasheet.md),
gives the block diagram, pins, every measured figure and the tester procedure.

## Results

The table gives every row of the locked limits and the project's own rows, as judged
by `signoff run signoff/reapia.toml` in the clean-clone `.ci/run` of commit 9a72127
with an empty HOME (92 minutes of wall time on 8 cores at four runs at once, beside
five other ngspice runs). Its verdict was SIGNOFF FAIL on the offset row alone, which
now stands in `signoff/pending`, where signoff's rule makes the same figures SIGNOFF OPEN (not rerun after the row was listed);
`signoff run signoff/core.toml` in the same run ended SIGNOFF PASS (zero DRC errors in
KLayout and Magic, LVS 144 devices and 12 ports, the core's open-loop gain 82.8 dB at
ss_hot against at least 80 dB). Source: E is the whole amplifier with the drawn core
extracted (capacitance only) and the other blocks as schematics; M is the Python
model; R is the RTL in Icarus; F is the routed sequencer from OpenROAD; H is the
header block's schematic alone; S is a block's schematic in its own deck. Each figure
is the worst over the corners run.

| Row | Figure | Worst | Limit | Corners run | Source | Status |
|---|---|---|---|---|---|---|
| gain_error | gain.gain_error_db | +0.039 dB (ss_cold, code 4); -0.038 dB (ff_hot, code 0) | -0.3 to 0.3 dB | all four, codes 0 to 5 | E | met |
| offset | chop.offset_uv | -50.95 to +46.55 uV (mean +/- 3 sigma; mean -2.20, sigma 16.25) | -50 to 50 uV | tt, 30 samples | E | missed, pending |
| ripple | chop.ripple_mv | 19.3 mV (mean + 3 sigma; mean 9.0, sigma 3.4) | at most 50 mV | tt, 30 samples | E | met |
| noise | noise.vn_nv_rthz | 23.8 nV/rtHz (ff_hot); tt 22.0 | at most 30 | all four | E, estimate from .noise | met |
| wakeup | wake.t_wake_us | 29 us (ss_cold); tt 23 | at most 60 us | all four | E | met |
| active_current | supply.i_active_ua | 100.7 uA | at most 120 uA | tt | E | met |
| sleep_current | sleep.i_sleep_na | 3.09 nA (ff_hot), the sequencer's header block included | at most 200 nA | all four at 85 C | E, H | met |
| phase_margin | pm.pm_deg | 89.9 deg | at least 60 deg | all four | E | met |
| function_typical | slot.gain_error_db | +0.036 dB | -0.3 to 0.3 dB | tt | E | met |
| function | slot.gain_error_db | +0.113 dB (ss_hot); ss_cold -0.075 | -0.3 to 0.3 dB | all four | E | met |
| cm_phase_margin | cmpm.pm_deg | 82.2 deg (ss_cold) | at least 60 deg | all four | E | met |
| bias_startup | startup.t_bias_us | 5.7 us (ss_cold, supply ramp) | at most 10 us | all four | E | met |
| model_gain32 | model.gain32_delta_db | -0.005 dB (tt) | -0.05 to 0.05 dB | all four | M against E | met |
| testmode_gain_error | testmode.gain_error_db | +0.044 dB (ss_hot) | -0.3 to 0.3 dB | all four | E, sequencer in d_cosim | met |
| testmode_strobes | testmode.strobes | 2 | at least 2 | all four | E, sequencer in d_cosim | met |
| seq_bench | seqtb.failures | 0 | at most 0 | none | R | met |
| seq_reset | seqreset.unknowns | 0 | at most 0 | none | R | met |
| flow_setup_slack | flow.setup_slack_ns | 299.38 ns (slow library) | at least 0 ns | both library corners | F | met |
| flow_hold_slack | flow.hold_slack_ns | 0.166 ns (fast library) | at least 0 ns | both library corners | F | met |
| flow_violations | flow.violations | 0 | at most 0 | none | F | met |
| offset_stretch | chop.offset_uv | -50.95 to +46.55 uV | -20 to 20 uV | tt, 30 samples | E | stretch, missed |
| wakeup_stretch | wake.t_wake_us | 29 us (ss_cold) | at most 30 us | all four | E | stretch, met |
| supply_ramp_function (own) | startup.ramp_gain_error_db | +0.097 dB (ss_hot) | -0.3 to 0.3 dB | all four | E | met |
| function_cm_low (own) | gain.gain_error_db, 0.3 V, codes 0 and 5 | -0.059 dB (code 0) | -0.3 to 0.3 dB | tt | E | met |
| function_cm_high (own) | gain.gain_error_db, 1.1 V, codes 0 and 5 | -0.019 dB (code 0) | -0.3 to 0.3 dB | tt | E | met |
| ladder_step_match (own) | testmode.ladder_step_3sigma_db | 0.077 dB (ss_cold) | -0.1 to 0.1 dB | all four | schematic string of ladder units | met |
| testmode_full_scale (own) | testfs.gain_error_db | -0.011 dB | -0.3 to 0.3 dB | ss_cold | E | met |
| model_staircase (own) | model.staircase_worst_db | -0.025 dB | -0.3 to 0.3 dB | tt | M | met |
| seq_rail_droop (own) | seqpwr.droop_mv | 105 mV (ff_hot) | at most 160 mV | all four | H | met |
| seq_enable_margin (own) | seqpwr.ens_margin_ns | 330 ns (ff_hot) | at least 100 ns | all four | H | met |
| ch2_time_constant (own) | ron.tau_max_ns | 2.79 ns (ss_cold, 0.85 V out) | at most 3 ns | ss_cold, ff_hot | S | met |
| ch2_on_resistance (own) | ron.ron_max_kohm | 63.8 kOhm (ss_cold, 0.85 V out) | at most 70 kOhm | ss_cold, ff_hot | S | met |

Ripple and offset on a second mismatch draw (`signoff sim signoff/reapia.toml chop
--corner tt --samples 30 --seed 7`, commit 9a72127, extracted core): ripple 29.3 mV
at mean + 3 sigma (mean 10.2, sigma 6.4), within the design target of 40 mV on both
draws; offset -51.30 to +41.67 uV (mean -4.81, sigma 15.50), missed as on the
sign-off's draw.

Gain under mismatch (`make gain-mismatch`, commit 9a72127, extracted core): 30 samples at each of ss_cold and ss_hot, codes 0 and 5: the gain error's mean +/- 3 sigma is worst at ss_cold, code 5, -0.260 to +0.221 dB (mean -0.020, sigma 0.080), and ss_hot, code 5, -0.207 to +0.252 dB (sigma 0.076), within +/-0.3 dB, so Cfb stays one unit; the output common mode spreads by sigma 58 mV at ss_cold and 45 mV at ss_hot (774 to 1023 mV over the samples).

What stays open is listed in `signoff/pending`, which CI prints: the offset row, the
offset at the slow corners (the model's estimate, not run on transistors), the
output common mode under mismatch (F4), device voltages beyond 1.98 V at ff_hot in
the switch cells and the header block, and the CI's core-minutes.

Planted faults, each a patch applied to a copy and caught in the same run: the
ladder's cut switch driven by en (tests/faults/ladder_cut_polarity.patch) by
sleep_current; a ninth unit in the array's code-4 group (array_extra_unit.patch)
by model_staircase; the sequencer's last tick of a code at 62 (seq_last_tick.patch)
by seq_bench; the second input-pair cascode's gate on the wrong bias in the drawn
core (core_cascode_gate.patch) by LVS in core.toml.

**CI time.** The clean-clone `.ci/run` of 9a72127 took 92 minutes (5,500 s) of wall
time at four runs at once on 8 cores while five other ngspice runs shared them, and
its ngspice runs summed 360 core-minutes against the budget of 160 (chop 175.4,
gain 70.4, testmode 31.4, wake 23.0, slot 20.0, startup 19.3, model 7.5, the rest
13). Run alone, the CIs of dba2844 and cfb1286 summed 198 and 210. The miss stays on
the pending list (ci_core_minutes), with what was tried.

## Commands

The project needs `signoff`, the sign-off command installed on this machine: it runs
the benches at the specification's corners and judges every row, and only its last
line SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failing item is on
the pending list). It also needs ngspice, Magic, KLayout, Icarus Verilog, Verilator,
OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), the SKY130 kit under
`$PDK_ROOT`, and Python 3 with its venv module: each make target that runs Python
first builds a venv under build/venv from requirements.txt (numpy, scipy,
matplotlib, pytest), so the two main commands work on a fresh machine by themselves.

| Command | What it does |
|---|---|
| `make slot` | the main job: one measurement slot at tt, printing the gain error and the supply current, and writing `build/slot_tt.png` with both outputs |
| `make test` | the unit tests, the drawn core (`make layout`), the sequencer's d_cosim library (`make testmode-lib`), `signoff run` on every configuration in `signoff/`, then the pending list |
| `make seq` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the sequencer through OpenROAD-flow-scripts on sky130hd, with KLayout's and Magic's DRC |
| `make plots` | the model bench at tt and the flow, then the datasheet's plots `doc/model_*.png` and `doc/seq_layout.png` |
| `make layout`, `make layout-plot` | the drawn core in Magic from `layout/core.tcl`, and `doc/core_layout.png` |
| `make tol` | the chop bench (mismatch sample 1, tt) and the wake bench (ss_cold) again at ten times tighter tolerance; fails if a figure moves by a tenth of its limit |
| `make sens` | the one-gate offset sensitivity table (plain ngspice at tt) |
| `make stress` | the device voltages of capnet's switch cells: gains 1 and 32, input common mode 0.3 and 1.1 V, ff_hot and ss_cold, reltol 1e-5 (plain ngspice, schematic, outside CI, about 23 core-minutes) |
| `make gain-mismatch` | the gain bench at codes 0 and 5, 30 mismatch samples at ss_cold and at ss_hot, with mean and mean +/- 3 sigma of the gain error and the output common mode (outside CI, about 200 core-minutes) |
| `make sampler`, `make duty`, `make r3`, `make crossings` | the resetting sampler's cost, the clock-duty study, a code change then test entry, and the range crossings beyond the sign-off corners, all outside CI |

## Other recorded runs

Each names its run and source; none is part of CI.
- Device voltages (`make stress`, commit 9a72127, schematic, reltol 1e-5, 5 ns
  step limit; gains 1 and 32 at 0.3 and 1.1 V input common mode, ff_hot and
  ss_cold): no pair of any of capnet's 296 switch-cell devices ever beyond 2.2 V
  (peak 2.122 V), no junction forward by 0.4 V for 1 ns (peak 0.428 V for 0.12 ns),
  ss_cold clean; at ff_hot 166 to 202 devices stay beyond 1.98 V for over 1 ns, the
  CH1 cells' xnk by 50 mV (2.030 V held, a pin at 0 V), the rest by at most 3.7 mV.
  Before the boot cells' mend (the cells of 39493fb): 2.456 V peak on 16 devices,
  junctions 0.602 V. Tables in the design review, section 6.
- Phase latch clear (plain ngspice .op of the core alone at tt, schematic, phi1,
  phi2 and en low, the latch node-set to phase 2): q 1.80 V and qb 0 V; the core
  before the clear kept q at 0 V.
- Offset sensitivity (`make sens`, tt, schematic core, commit 130239a): the OTA's
  shares sum to 9.2 uV, the capnet's switches and caps to 2.4 uV.
- Tolerance (the run folders of the clean-clone CI of 9a72127 rerun by hand in
  plain ngspice at reltol 1e-5, ten times the decks' 1e-4, with signoff's start-up
  lines; extracted core): chop sample 1 at tt -29.25 uV and 5.862 mV at 1e-4 against
  -29.33 uV and 5.873 mV at 1e-5; wake at ss_cold 29 us at both. Each moves by less
  than a tenth of its limit.
- Resetting sampler (`make sampler`, tt, schematic, b6a3b41): -0.56 dB at gain 1
  and -1.34 dB at gain 32, so the ADC must use a tracking sampler.
- Clock duty (`make duty`, tt, schematic, 1 mV on one OTA input gate, b6a3b41):
  -26.9, +4.4 and +35.6 uV at 49, 50 and 51% duty.
- Range crossings (`make crossings`, schematic, b6a3b41): every block works at
  ss 1.98 V -40 C, ff 1.62 V 85 C and both res/cap mixes; the worst slot gain error
  +0.117 dB (ss, 1.62 V, -40 C, res/cap low).

## Files

| Path | Contents |
|---|---|
| netlist/ | the subcircuits, one block a file (reapia_seqpwr is the sequencer's header block) |
| rtl/ | the sequencer, `reapia_seq.sv` |
| benches/ | ngspice decks, one for each bench of the sign-off, the sequencer's benches, and the decks of the make targets |
| model/ | the Python model, its command bench and its plots |
| flow/ | the sequencer's OpenROAD flow script, its configuration and its report |
| layout/ | `core.tcl`, the Magic script that draws reapia_core, and `plot.py`, the generator of the layout plots |
| reapia/ | the benches' measurements in Python |
| tests/ | unit tests; tests/cases/ holds their inputs, tests/faults/ the planted faults (deliberate test bugs) |
| signoff/ | the sign-off configurations (`reapia.toml`, `core.toml`), the locked limits and the pending list |
| crossings/ | the range crossings, run by `make crossings` outside the sign-off |
| mismatch/ | the configuration of `make gain-mismatch`, outside the sign-off |
| doc/ | the datasheet, the design review table, the failure notes and the plots |
