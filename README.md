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
pairs are chopped and only the cascodes are not.

## 1. Block diagram

```
 ref --[en]--> reapia_ladder (64 x res_high_po) --> vtp vtn vcm
                                                     |   |    |
 inp --1k--+   reapia_capnet                         v   v    |      reapia_core
 inn --1k--+--> CH1 (pin pair | test pair) --> Cin array --> vgp/vgn --> OTA + CH3 --+--> outp
               unit k on when code >= k        ^ reset      ^             CMFB <------+--> outn
               vg reset to vcm ----------------+            |                         |   2 pF
               Cfb <-- CH2 <----------------------------------------------------------+   each
 clk --[gate en]--> non-overlap --> CH1, CH2 (phi a/b), CH3 (phi1/phi2, lagging)
 g2 g1 g0 --> decoder; en, bgood, code or (test AND lsel) change --> reset timer (16 cycles)
 en --> reapia_bias (constant gm, start-up, bias-good) --> ibo, ibc to the core, bgood to capnet
```

## 2. Ports

The top level `reapia` in `netlist/reapia.spice` has these ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential sense voltage, through 1 kOhm a side |
| ref | input | 1.2 V reference for the ladder |
| clk | input | 1 MHz chop clock |
| en | input | enable; low is sleep |
| test, lsel | input | test mode; the ladder input is connected only while both are high |
| g0, g1, g2 | input | gain code, G = 2^code, codes 6 and 7 give 32 |
| outp, outn | output | differential output, 0.9 V common mode, 1.2 V p-p full scale |

The blocks are one subcircuit a file in `netlist/`: `reapia_capnet` (choppers CH1
and CH2, the Cin array, Cfb, vg reset, output compensation and all their logic as
transistors), `reapia_core` (wrapping `reapia_ota` and `reapia_cmfb`), `reapia_bias`
and `reapia_ladder`. Every device is a kit nfet_01v8, pfet_01v8, cap_mim_m3_1 or
res_high_po; plain capacitors in the netlists are estimated wire loads.

## 3. Results

RESULTS_TABLE

## 4. Running it

The project needs `signoff`, the sign-off command installed on this machine; it runs
the benches at the specification's corners and judges every row. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending
list. It also needs ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with
numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make slot` | the main job: one measurement slot at tt, printing the gain error, wake-up time and supply current, and writing `build/slot_tt.png` with both outputs |
| `make test` | the unit tests of the measurements, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make r3` | a code change and then test entry while enabled, at tt, in plain ngspice |

Figures of the benches are printed by `python3 -m reapia.post BENCH` from the table
that each deck writes into its run folder; the measurements are chop-period averages
over whole periods marked by a window in the deck. Items not yet met or not yet
built are listed in `signoff/pending`.

## 5. Files

| Path | Contents |
|---|---|
| netlist/ | the subcircuits, one block a file |
| benches/ | ngspice decks, one for each bench of the sign-off rows, and the R3 deck |
| reapia/ | measurements, loop-gain analysis and plots in Python |
| tests/ | tests of the measurements; tests/cases/ holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots |
