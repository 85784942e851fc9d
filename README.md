# REAPIA

REAPIA is a chopper-stabilised, capacitively coupled instrumentation amplifier for
the digital-diagnostics channel of an optical transceiver, in SKY130 at 1.8 V. It
amplifies the monitor-photodiode and laser-bias sense voltages by 1 to 32 into the
2 pF sampling load of an incremental ADC that averages over whole chop periods. It
sleeps between measurement slots and wakes to within 0.1% of its final output.

No pseudo-resistor or DC servo biases the OTA inputs. The input nodes (vg) are reset
to the common mode while enable rises, with the input and feedback choppers neutral,
and then float for the slot. The output chopper CH3 sits at the sources of both
cascode pairs of the folded-cascode OTA, so the input pair and both current-source
pairs are chopped and only the cascodes are not. Three measures keep the cascodes'
mismatch out of the offset: NMOS cascodes on the input pair's drains, a phase latch
that moves CH3 from one pair to the other at a single edge, and a PMOS cascode gate
referred to vss. The input chopper and the unit selects are bootstrapped NMOS
switches; the feedback chopper is a low-Vt transmission gate.

## 1. Block diagram

```
 ref --[en]--> reapia_ladder (64 x res_high_po) --> vtp vtn vcm
                                                     |   |    |
 inp --1k--+   reapia_capnet                         v   v    |      reapia_core
 inn --1k--+--> CH1 (pin pair | test pair) --> Cin array --> vgp/vgn --> OTA + CH3 --+--> outp
               unit k on when code >= k        ^ reset      ^             CMFB <------+--> outn
               vg reset to vcm ----------------+            |                         |   2 pF
               Cfb <-- CH2 <----------------------------------------------------------+   each
 clk --[gate en]--> non-overlap --> CH1, CH2 (phi a/b), phi1/phi2 (lagging) --> CH3 latch
 g2 g1 g0 --> decoder; en, bgood, code or (test AND lsel) change --> reset timer (8 cycles)
 en --> reapia_bias (constant gm, start-up, bias-good) --> ibo, ibc to the core, bgood to capnet
```

## 2. Ports

The top level `reapia` in `netlist/reapia.spice` has these ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential sense voltage, through 1 kOhm a side; input common mode 0.3 to 1.1 V (see below) |
| ref | input | 1.2 V reference for the ladder |
| clk | input | 1 MHz chop clock |
| en | input | enable; low is sleep |
| test, lsel | input | test mode; the ladder input is connected only while both are high |
| g0, g1, g2 | input | gain code, G = 2^code, codes 6 and 7 give 32 |
| outp, outn | output | differential output, 0.9 V common mode, 1.2 V p-p full scale |

The blocks are one subcircuit a file in `netlist/`: `reapia_capnet` (choppers CH1
and CH2, the Cin array, Cfb, vg reset, output compensation and all their logic as
transistors), `reapia_core` (wrapping `reapia_ota` and `reapia_cmfb`), `reapia_bias`
and `reapia_ladder`. Every device is a kit nfet_01v8, pfet_01v8 (low-Vt for the
feedback chopper), cap_mim_m3_1 or res_high_po. The core is drawn (`layout/core.tcl`,
Magic) and every whole-amplifier bench simulates its extracted netlist (capacitance
only); the other blocks are simulated from their schematics, with no wire loads of
their own.

**Input common-mode range.** The sense inputs may sit anywhere from 0.3 V to 1.1 V
(each pin within 0 to 1.4 V at gain-1 full scale); no switch junction is forward
biased at rest there. The project's rows function_cm_low and function_cm_high run the
gain bench at full scale at gains 1 and 32 at both ends at tt in every sign-off run
(until commit b7b8cbc they ran the slot there). Before the switches' release was taken
from the clock (design failures, bootstrapped switches that never turned on), the
low end failed: -2.28 dB at 0.3 V at tt, and -2.0 and -30 dB at 0.3 and 0.7 V at
ss_cold (gain bench, code 5). After it (`signoff sim`, extracted core, runs of commit
130239a): gain bench at code 5 at tt 0.3 V -0.008 dB, at ss_cold 0.3 V +0.013 dB
and 0.7 V -0.009 dB; the slot at tt in the CI run of 1e40648 -0.028 dB at 0.3 V and
+0.033 dB at 1.1 V; the gain bench at tt in the CI run of b6a3b41 (table below)
-0.038 and -0.020 dB at 0.3 V, -0.015 and +0.037 dB at 1.1 V, at gains 1 and 32.
The gain rows at the other corners run at 0.9 V only.

## 3. Results

The table below gives every row of the locked limits and the project's own rows, as
judged by the last whole `signoff run signoff/reapia.toml`, run by `.ci/run` on a clean
clone of commit b6a3b41 with an empty HOME (78 minutes, 4,701 s, on 8 cores with
signoff at two runs at once). Every whole-amplifier figure comes from the extracted
core (capacitance only, `make layout`) with the other blocks as schematics; no figure
comes from the model. Each figure is the worst over the corners run. The run ended
SIGNOFF OPEN: every failing item is on the pending list (the model, the sequencer,
its test mode and its flow, issue 7's parts). `signoff run signoff/core.toml` in the
same CI run ended SIGNOFF PASS: zero DRC errors in KLayout and Magic, LVS matching
143 devices and 12 ports, 11,034 um2, the core's open-loop DC gain 82.8 dB at ss_hot
(row core_dc_gain, at least 80 dB, extracted) and its layout fault caught by LVS.
Later commits change documents, comments, the pending list and `make tol`.

| Row | Figure | Worst | Limit | Corners run | Status |
|---|---|---|---|---|---|
| gain_error | gain.gain_error_db | -0.061 dB (ss_cold, code 3); +0.048 at ss_cold code 4; tt -0.018 to +0.028 | -0.3 to 0.3 dB | all four, codes 0 to 5 | met |
| offset | chop.offset_uv | -39.3 to +33.4 uV (mean +/- 3 sigma, mean -2.9, sigma 12.1, reltol 1e-4) | -50 to 50 uV | tt, 30 samples | met |
| ripple | chop.ripple_mv | 38.5 mV (mean + 3 sigma; mean 13.7, sigma 8.3, worst sample 37.1) | at most 50 mV | tt, 30 samples | met |
| noise | noise.vn_nv_rthz | 23.8 nV/rtHz (ff_hot); tt 22.0 | at most 30 | all four | met (estimate from .noise) |
| wakeup | wake.t_wake_us | 26 us (ss_cold); tt 21, ss_hot 24, ff_hot 17 | at most 60 us | all four | met |
| active_current | supply.i_active_ua | 100.5 uA | at most 120 uA | tt | met |
| sleep_current | sleep.i_sleep_na | 3.0 nA (ff_hot) | at most 200 nA | all four at 85 C | met |
| phase_margin | pm.pm_deg | 89.8 deg (tt, ff_hot) | at least 60 deg | all four | met |
| function_typical | slot.gain_error_db | -0.018 dB | -0.3 to 0.3 dB | tt | met |
| function | slot.gain_error_db | +0.096 dB (ss_cold) | -0.3 to 0.3 dB | all four | met |
| cm_phase_margin | cmpm.pm_deg | 80.5 deg (ss_cold) | at least 60 deg | all four | met |
| bias_startup | startup.t_bias_us | 5.7 us (ss_cold) | at most 10 us | all four | met |
| model_gain32 | model.gain32_delta_db | none | -0.05 to 0.05 dB | none | pending: model not built |
| testmode_gain_error | testmode.gain_error_db | none | -0.3 to 0.3 dB | none | pending: sequencer not built |
| testmode_strobes | testmode.strobes | none | at least 2 | none | pending: sequencer not built |
| seq_bench | seqtb.failures | none | at most 0 | none | pending: sequencer not built |
| seq_reset | seqreset.unknowns | none | at most 0 | none | pending: sequencer not built |
| flow_setup_slack | flow.setup_slack_ns | none | at least 0 ns | none | pending: flow not built |
| flow_hold_slack | flow.hold_slack_ns | none | at least 0 ns | none | pending: flow not built |
| flow_violations | flow.violations | none | at most 0 | none | pending: flow not built |
| offset_stretch | chop.offset_uv | -39.3 to +33.4 uV (mean +/- 3 sigma) | -20 to 20 uV | tt, 30 samples | stretch, missed |
| wakeup_stretch | wake.t_wake_us | 26 us (ss_cold); tt 21, ss_hot 24, ff_hot 17 | at most 30 us | all four | stretch, met |
| supply_ramp_function (own row) | startup.ramp_gain_error_db | +0.103 dB (ss_cold); tt -0.016 | -0.3 to 0.3 dB | all four | met |
| function_cm_low (own row) | gain.gain_error_db at vicm 0.3 V, codes 0 and 5 | -0.038 dB (code 0); code 5 -0.020 | -0.3 to 0.3 dB | tt | met |
| function_cm_high (own row) | gain.gain_error_db at vicm 1.1 V, codes 0 and 5 | +0.037 dB (code 5); code 0 -0.015 | -0.3 to 0.3 dB | tt | met |

The planted faults are caught in the same run: the ladder's cut switch driven by en
(tests/faults/ladder_cut_polarity.patch) by sleep_current, caught; the second
input-pair cascode's gate on the NMOS cascode bias in the drawn core
(tests/faults/core_cascode_gate.patch) by LVS.

**CI time.** The clean-clone `.ci/run` above took 78 minutes (4,701 s) of wall time
with signoff at two ngspice runs at once, as on the 2-core machine that the budget is
set for. The sum of all ngspice run times in it was 155.3 core-minutes over 97 runs
(each run's log from its creation to its last write): chop 91.3 (30 samples at about
3.0 minutes), gain 27.6 (28 runs), wake 14.0, slot 9.5, startup 9.4, and about 3 for
the rest (supply, sleep, the small-signal benches, the core bench, the planted fault).
That is within the budget of 160 core-minutes, with 4.7 to spare: issue 7's benches
must fit there or take time from the chop deck. On the way (design failures, CI over
its budget): 337 (commit ded6378, eight runs at once), 247 (1e40648, four at once),
170 (63a008c, four at once, 43 minutes wall), then 155 (b6a3b41, two at once). What
cut it: an eight-cycle reset, the wake deck's final window at 36 us with a flatness
check, the input common-mode rows on the gain deck, and two runs at once (each run is
memory-bound: chop sample 1 took 138 s with two runs on this machine and 230 s in the
four-at-once run).

**Other recorded runs** (plain ngspice or `signoff sim`, outside CI; each names the
commit whose circuit and decks it ran):
- Offset sensitivity (`make sens`, tt, schematic core, reltol 1e-4, no mismatch): the
  OTA's shares sum to 9.2 uV (78.9 uV in the first circuit), the capnet's switches and
  caps to 2.4 uV, all devices to 9.5 uV (design review, sections 4.1 and 4.2, on
  130239a). The no-source run with the extracted core reads -2.71 uV against -0.00 uV.
- 30-sample chop runs in earlier clean-clone CI runs (extracted core, reltol 1e-4):
  1e40648 (sixteen-cycle reset, 14 pF): offset -37.5 to +38.0 uV, ripple 39.8 mV;
  63a008c (eight-cycle reset, 14 pF, a new mismatch draw): offset -32.5 to +22.6 uV,
  ripple 50.9 mV, which failed and led to the 18.2 pF bank (design failures).
- Tolerance (`make tol`, b6a3b41, extracted core): chop sample 1 offset 11.44 uV at
  the deck's 1e-4 and 11.12 uV at 1e-5, ripple 6.35 and 6.36 mV, wake-up at ss_cold
  26 and 26 us: every figure holds within a tenth of its limit. The earlier miss
  (-23.92 uV at 1e-5 on de65441) came from the target's rerun lacking signoff's
  ngspice start-up lines (design failures).
- Resetting sampler (B1, `make sampler`, tt, schematic, b6a3b41): -0.56 dB at gain 1
  and -1.34 dB at gain 32 (-0.57 and -1.35 on de65441), so the ADC must use a
  tracking (charge-conserving or buffered) sampler.
- Clock duty (S1, `make duty`, tt, schematic, 1 mV on one OTA input gate, b6a3b41):
  -26.9, +4.4 and +35.6 uV at 49, 50 and 51% duty (the same within 0.1 uV on
  de65441); the duty tolerance is still open (pending clock_duty).
- Boot-cell stress (review F9, circuit of de65441, gain deck at ff_hot, code 5,
  inputs at 1.1 V, nodes saved by hand, 6 us): the cascodes xnc see at most 1.11 V
  drain-source; pending switch_stress.
- Crossings (`make crossings`, every block from its schematic, circuit of b6a3b41,
  slot at the default tolerance), each block's shortest bench at the range crossings
  beyond the sign-off corners:

| Crossing | slot gain error | slot supply | pm | cmpm | bias start | ramp gain error | sleep |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C, res/cap high | +0.019 dB | 70.7 uA | 89.9 deg | 81.6 deg | 4.9 us | +0.025 dB | 1.24 nA |
| ff, 1.62 V, 85 C, res/cap low | -0.078 dB | 136.2 uA | 90.1 deg | 80.4 deg | 4.4 us | -0.059 dB | 2.63 nA |
| ff, 1.98 V, 85 C, res/cap high | -0.009 dB | 105.2 uA | 89.9 deg | 83.3 deg | 3.9 us | -0.013 dB | 3.00 nA |
| ss, 1.62 V, -40 C, res/cap low | +0.117 dB | 90.9 uA | 90.0 deg | 76.9 deg | 5.6 us | +0.143 dB | 0.85 nA |

  Every block works at every crossing and every figure is within its row's limit.
  On the circuit before the switch-release fix, the slot at the last crossing gave
  gain 1 at code 5 (design failures).

The plot below shows both outputs over one measurement slot at tt (extracted core,
from the CI run above, as `make slot` writes it): sleep, enable at 4 us, bias start,
reset for eight chop cycles after bias-good, +15 mV and then, at 68.5 us, -15 mV in at
gain 32.

![Measurement slot at tt](doc/slot_tt.png)

The drawn core (`make layout-plot`, from layout/core.tcl):

![Drawn core](doc/core_layout.png)

## 4. Running it

The project needs `signoff`, the sign-off command installed on this machine; it runs
the benches at the specification's corners and judges every row. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending
list. It also needs ngspice, Magic and KLayout, the SKY130 kit under `$PDK_ROOT`, and
Python 3 with its venv module: each make target that runs Python first builds a venv
under build/venv from requirements.txt (numpy, scipy, matplotlib, pytest), so the two
main commands work on a fresh machine by themselves.

| Command | What it does |
|---|---|
| `make slot` | the main job: one measurement slot at tt, printing the gain error and the supply current, and writing `build/slot_tt.png` with both outputs (the wake-up time is the wake bench's, at ten times the default tolerance) |
| `make test` | the unit tests of the measurements, then the drawn core (`make layout`), then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make layout` | draws the core in Magic from `layout/core.tcl` into build/layout; `make layout-plot` also rewrites `doc/core_layout.png` |
| `make tol` | the chop bench (mismatch sample 1 of two, tt) and the wake bench (ss_cold) rerun at ten times tighter tolerance (1e-5); fails if a figure moves by a tenth of its limit (on b6a3b41 every figure holds) |
| `make sens` | the one-gate offset sensitivity table of the design review (C1, sections 4.1 and 4.2): the OTA's pairs and, through a path such as xap/xs5/xm, the capnet's switches and caps; plain ngspice at tt |
| `make sampler` | gain error with a 2 pF sampler reset to vcm every cycle (B1), gains 1 and 32 at tt, plain ngspice |
| `make crossings` | each block's shortest bench at the range crossings beyond the sign-off corners (`crossings/crossings.toml`, not part of CI) |
| `make r3` | a code change and then test entry while enabled, at tt, in plain ngspice |
| `make duty` | the chop bench at 49, 50 and 51% clock duty with 1 mV put on one OTA input gate of a netlist copy, at tt, in plain ngspice (second review, case S1) |

`make slot` on a clean clone of commit b6a3b41 with an empty HOME took 212 s (the venv,
the drawn core and the slot at tt: -0.018 dB).

Figures of the benches are printed by `python3 -m reapia.post BENCH` from the table
that each deck writes into its run folder; the measurements are chop-period averages
over whole periods marked by a window in the deck. Items not yet met or not yet
built are listed in `signoff/pending`.

## 5. Files

| Path | Contents |
|---|---|
| netlist/ | the subcircuits, one block a file |
| benches/ | ngspice decks, one for each bench of the sign-off rows, and the R3, sampler and core decks |
| layout/ | `core.tcl`, the Magic script that draws reapia_core, and `plot.py`, the generator of `doc/core_layout.png` |
| reapia/ | measurements, loop-gain analysis and plots in Python |
| tests/ | tests of the measurements; tests/cases/ holds their inputs; tests/faults/ the planted faults (deliberate test bugs) |
| signoff/ | the sign-off configurations (`reapia.toml` for the amplifier, `core.toml` for the drawn core), the locked limits and the pending list |
| crossings/ | the range crossings, run by `make crossings` outside the sign-off |
| doc/ | design review table, failure notes, plots |
