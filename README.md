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
 g2 g1 g0 --> decoder; en, bgood, code or (test AND lsel) change --> reset timer (16 cycles)
 en --> reapia_bias (constant gm, start-up, bias-good) --> ibo, ibc to the core, bgood to capnet
```

## 2. Ports

The top level `reapia` in `netlist/reapia.spice` has these ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential sense voltage, through 1 kOhm a side; input common mode 0.3 to 1.1 V |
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
(each pin within 0 to 1.4 V at gain-1 full scale), where no switch junction is forward
biased at rest. This range comes from the gain bench at code 0 and 5 with the input
common mode moved (schematic, plain ngspice copies of its runs): at tt the gain holds
from 0.3 to 1.3 V, but at ss_cold 1.3 V gives -1.88 dB at gain 32 and 1.1 V -0.29 dB,
with the bootstrapped CH2 of that run. The project's rows function_cm_low and
function_cm_high hold the slot at both ends at tt in every sign-off run.

## 3. Results

The table below gives every row of the locked limits and the project's own row, as
judged by the last whole `signoff run signoff/reapia.toml` (run by `.ci/run` on a clean
clone of commit 902b1d9; the run of 345ebe4 gave the same figures). Every figure comes from the schematic netlists with
estimated wire loads; no layout is extracted yet and no figure comes from the model.
Each figure is the worst over the corners run. The run ended SIGNOFF OPEN.

| Row | Figure | Worst | Limit | Corners run | Status |
|---|---|---|---|---|---|
| gain_error | gain.gain_error_db | -0.86 dB (ss_cold, code 5); tt -0.10 to -0.17 | -0.3 to 0.3 dB | all four, codes 0 to 5 | pending: mid-rail switches at ss_cold, full scale at ss_hot and ff_hot |
| offset | chop.offset_uv | -245 to 242 uV (3 sigma) | -50 to 50 uV | tt, 30 samples | pending: source in the OTA's chop-edge transients |
| ripple | chop.ripple_mv | 40.9 mV (mean + 3 sigma) | at most 50 mV | tt, 30 samples | met |
| noise | noise.vn_nv_rthz | 27.7 nV/rtHz (ss_cold); tt 21.4 | at most 30 | all four | met (estimate from .noise) |
| wakeup | wake.t_wake_us | 67 us (ss_cold); tt 27 | at most 60 us | all four | pending: slow input path at ss_cold |
| active_current | supply.i_active_ua | 100.3 uA | at most 120 uA | tt | met |
| sleep_current | sleep.i_sleep_na | 3.0 nA (ff_hot) | at most 200 nA | all four at 85 C | met |
| phase_margin | pm.pm_deg | 88.6 deg (ss_cold) | at least 60 deg | all four | met |
| function_typical | slot.gain_error_db | -0.17 dB | -0.3 to 0.3 dB | tt | met |
| function | slot.gain_error_db | -0.79 dB (ss_cold) | -0.3 to 0.3 dB | all four | pending: mid-rail switches at ss_cold |
| cm_phase_margin | cmpm.pm_deg | 77.4 deg (ss_cold) | at least 60 deg | all four | met |
| bias_startup | startup.t_bias_us | 5.7 us (ss_cold) | at most 10 us | all four | met |
| model_gain32 | model.gain32_delta_db | none | -0.05 to 0.05 dB | none | pending: model not built |
| testmode_gain_error | testmode.gain_error_db | none | -0.3 to 0.3 dB | none | pending: sequencer not built |
| testmode_strobes | testmode.strobes | none | at least 2 | none | pending: sequencer not built |
| seq_bench | seqtb.failures | none | at most 0 | none | pending: sequencer not built |
| seq_reset | seqreset.unknowns | none | at most 0 | none | pending: sequencer not built |
| flow_setup_slack | flow.setup_slack_ns | none | at least 0 ns | none | pending: flow not built |
| flow_hold_slack | flow.hold_slack_ns | none | at least 0 ns | none | pending: flow not built |
| flow_violations | flow.violations | none | at most 0 | none | pending: flow not built |
| offset_stretch | chop.offset_uv | -245 to 242 uV | -20 to 20 uV | tt, 30 samples | stretch, missed |
| wakeup_stretch | wake.t_wake_us | 67 us (ss_cold) | at most 30 us | all four | stretch, missed (tt 27 us) |
| supply_ramp_function (own row) | startup.ramp_gain_error_db | -0.78 dB (ss_cold); tt -0.17 | -0.3 to 0.3 dB | all four | pending: mid-rail switches at ss_cold |

Two figures that no row judges come from the same run. The gain bench prints
sampler_gain_error_db, the gain error with a 2 pF sampler reset to vcm by kit switches
after every 1 MHz sample: -1.0 dB at gain 1 to -1.7 dB at gain 32 at tt, so the ADC
must use a tracking (charge-conserving or buffered) sampler. The cmpm bench prints
the output common-mode error at +/-0.65 V differential: 8 mV at tt, -14 mV at ss_cold
and 21 mV at ff_hot. Outside that run, `make r3` (plain ngspice at tt) gives -0.17 dB at gain 32, then
-0.13 dB after a code change to gain 16 while enabled, then -0.13 dB against the
ladder's step after test entry. `make duty` (plain ngspice at tt, schematic, 1 mV put
on one OTA input gate of a copy of the netlist) gives an input offset of -30.1, +4.6
and +39.5 uV at 49, 50 and 51% clock duty: the chop clock needs a duty tolerance,
which is still open (pending clock_duty).

The plot below shows both outputs over one measurement slot at tt (schematic), as
written by `make slot`: sleep, enable at 4 us, reset for 16 chop cycles, +15 mV and
then -15 mV in at gain 32.

![Measurement slot at tt](doc/slot_tt.png)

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
| `make slot` | the main job: one measurement slot at tt, printing the gain error, wake-up time and supply current, and writing `build/slot_tt.png` with both outputs |
| `make test` | the unit tests of the measurements, then the drawn core (`make layout`), then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make layout` | draws the core in Magic from `layout/core.tcl` into build/layout; `make layout-plot` also rewrites `doc/core_layout.png` |
| `make tol` | the chop bench (mismatch sample 1, tt) and the wake bench (ss_cold) rerun at ten times tighter tolerance; fails if a figure moves by a tenth of its limit |
| `make sens` | the one-gate offset sensitivity table of the design review (C1), plain ngspice at tt |
| `make sampler` | gain error with a 2 pF sampler reset to vcm every cycle (B1), gains 1 and 32 at tt, plain ngspice |
| `make crossings` | each block's shortest bench at the range crossings beyond the sign-off corners (`crossings/crossings.toml`, not part of CI) |
| `make r3` | a code change and then test entry while enabled, at tt, in plain ngspice |
| `make duty` | the chop bench at 49, 50 and 51% clock duty with 1 mV put on one OTA input gate of a netlist copy, at tt, in plain ngspice (second review, case S1) |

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
