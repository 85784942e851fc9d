# REAPIA datasheet

Chopper-stabilised capacitively coupled instrumentation amplifier, gains 1 to 32, SKY130.

Every figure below names the run that made it and whether it comes from the model,
the schematic or the extracted layout. "CI run" is the clean-clone `.ci/run` of
commit 9a72127 (92 minutes; every row met but the offset, section 6), whose `signoff run signoff/reapia.toml` simulates the whole amplifier
with the drawn core extracted (capacitance only) and the other blocks as schematics.
A "worst" figure is the worst over the four sign-off corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), both with res_high_po and MIM
high, and ff_hot (ff, 1.98 V, 85 C) with both low.

## 1. Function

REAPIA amplifies the monitor-photodiode and laser-bias sense voltages of an optical
transceiver by 1 to 32 into the 2 pF sampling load of an incremental ADC that averages
over whole chop periods. It sleeps between measurement slots and wakes to within 0.1%
of its final output in at most 29 us.

The input nodes of the OTA are not biased by a pseudo-resistor or a servo. They are
reset to the common mode while enable rises, with the input and feedback choppers
neutral, and float for the slot. The input chopper CH1 and the feedback chopper CH2
surround the capacitor array, and the output chopper CH3 sits at the sources of both
cascode pairs of the folded-cascode OTA, so the input pair and both current-source
pairs are chopped. The gain is Cin/Cfb, set by a binary-weighted MIM array.

A test mode connects a 1/64 tap of the reference ladder to the input capacitors in
place of the pins. The sequencer (reapia_seq, SystemVerilog) steps the six codes and
pulses a strobe for the production tester; a header block cuts its supply in sleep.

## 2. Block diagram

```
 ref --[en]--> reapia_ladder (64 x res_high_po) --> vtp vtn vcm
                                                     |   |    |
 inp --1k--+   reapia_capnet                         v   v    |      reapia_core
 inn --1k--+--> CH1 (pin pair | test pair) --> Cin array --> vgp/vgn --> OTA + CH3 --+--> outp
               unit k on when code >= k        ^ reset      ^             CMFB <------+--> outn
               vg reset to vcm ----------------+            |                         |   2 pF
               Cfb <-- CH2 <----------------------------------------------------------+   each
 clk --[gate en]--> non-overlap --> CH1, CH2, CH3 phases
 g2 g1 g0 --> decoder; en, bgood, code or (test AND lsel) change --> reset timer (8 cycles)
 en --> reapia_bias (constant gm, start-up, bias-good)
 en --> reapia_seqpwr (header, delayed en) --> rail and en of reapia_seq
 clk test gin[2:0] --> reapia_seq --> reapia_seqpwr clamps --> g2 g1 g0, lsel, strobe
```

## 3. Pins

The amplifier's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential sense voltage, each through 1 kOhm; input common mode 0.3 to 1.1 V |
| ref | input | 1.2 V reference for the ladder, cut in sleep |
| clk | input | 1 MHz chop clock, 50% duty (section 9) |
| en | input | enable; low is sleep |
| test, lsel | input | the test input is connected only while both are high |
| g0, g1, g2 | input | gain code, G = 2^code; codes 6 and 7 give 32 |
| outp, outn | output | differential output, 0.9 V common mode, 1.2 V peak-to-peak differential full scale |

The sequencer's pins are listed below. In a product its gout, lsel and strobe drive
g0 to g2, lsel and the tester's strobe input through the header block's clamps, and
its en is the header block's delayed enable (section 13).

| Pin | Direction | Function |
|---|---|---|
| clk | input | the chop clock, gated inside by en |
| en | input | enable; low clears the state |
| test | input | test mode; low clears the state and passes gin through |
| gin[2:0] | input | gain code from the system |
| gout[2:0] | output | gain code to the amplifier: gin, or the test code |
| lsel | output | high in test mode |
| strobe | output | one chop cycle at the end of each test code |

## 4. Operating conditions

The figures of this datasheet hold over the conditions below.

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Chop clock | 1 MHz, 2 ns edges, duty as in section 9 |
| Reference | 1.2 V |
| Load | 2 pF a side, a tracking sampler (section 8) |
| Source | 1 kOhm a side |

## 5. Gain and wake-up

The gain is G = 2^code (Cin/Cfb, codes 6 and 7 give 32), untrimmed. The table
gives the gain error of the gain bench (full scale, +0.6 V/G and then -0.6 V/G
differential in at 0.9 V common mode, each a chop-period average over four whole
periods, the worse polarity) at every code and corner, extracted core, CI run; the
limit is +/-0.3 dB.

| Code (gain) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 (1) | -0.028 dB | +0.003 dB | +0.005 dB | -0.038 dB |
| 1 (2) | -0.008 dB | +0.010 dB | -0.004 dB | -0.033 dB |
| 2 (4) | -0.014 dB | +0.005 dB | -0.006 dB | -0.028 dB |
| 3 (8) | -0.008 dB | +0.016 dB | -0.005 dB | -0.026 dB |
| 4 (16) | +0.005 dB | +0.039 dB | +0.017 dB | -0.026 dB |
| 5 (32) | +0.009 dB | +0.033 dB | +0.017 dB | -0.028 dB |

Under mismatch (`make gain-mismatch`, 30 samples at each of ss_cold and ss_hot,
extracted core, commit 9a72127), the gain error and the output common mode read:

| Corner, code | Gain error, mean | sigma | mean - 3 sigma | mean + 3 sigma | Output common mode, mean (sigma) |
|---|---|---|---|---|---|
| ss_cold, 0 (gain 1) | -0.016 dB | 0.023 dB | -0.086 dB | +0.054 dB | 911 mV (58 mV) |
| ss_cold, 5 (gain 32) | -0.020 dB | 0.080 dB | -0.260 dB | +0.221 dB | 910 mV (58 mV) |
| ss_hot, 0 (gain 1) | -0.006 dB | 0.031 dB | -0.100 dB | +0.087 dB | 927 mV (45 mV) |
| ss_hot, 5 (gain 32) | +0.023 dB | 0.076 dB | -0.207 dB | +0.252 dB | 927 mV (45 mV) |

The untrimmed gain error at mean +/- 3 sigma stays within +/-0.3 dB; the output
common mode spreads over 774 to 1023 mV across the samples.

Wake-up runs from the rising edge of en as follows:

1. The constant-gm bias starts; bias-good rises once its current is established.
2. The input nodes vg are held at the common mode with CH1 and CH2 neutral until
   the eighth rising clock edge after bias-good (the reset timer, a transistor
   counter on the gated clock).
3. The vg switches open, and CH1, CH2 and CH3 start together on the next edge; the
   output settles with the loop's time constant, 2.05 us at gain 32 at tt.

A change of the gain code, or of test AND lsel, while enabled restarts the reset;
at test entry in the testmode run at tt the restarted reset lasted 7.0 us. The table gives the bias start (startup bench:
from the enable edge, and from a supply ramp with en already high, to within 10% of
the final bias current; limit 10 us) and the wake-up (wake bench: enable to within
0.1% of the final chop-period average, gain 32, 15 mV in, reltol 1e-4; limit
60 us), extracted core, CI run.

| Corner | Bias start from en | Bias start from the supply ramp | Wake-up to 0.1% |
|---|---|---|---|
| tt | 0.90 us | 4.7 us | 23 us |
| ss_cold | 1.60 us | 5.7 us | 29 us |
| ss_hot | 1.18 us | 5.0 us | 28 us |
| ff_hot | 0.64 us | 3.8 us | 19 us |

The measurement slot at tt (slot bench, extracted core, CI run) is drawn below:
sleep, enable at 4 us, bias start, the reset, +15 mV and then, at 68.5 us, -15 mV in
at gain 32 (the second window starts 13.5 us after the step). Its gain error is +0.036 dB at tt and +0.113 dB at worst (ss_hot).

![Measurement slot at tt](slot_tt.png)

## 6. Offset, ripple, noise and current

The offset and ripple come from the chop bench at gain 32 (zero input for the offset,
15 mV in for the ripple, reltol 1e-4) over 30 mismatch samples at tt, extracted core,
CI run. Mismatch is run at tt only; section 11 gives the model's estimate at the
other corners.

| Parameter | Value | Limit |
|---|---|---|
| Input offset, mean +/- 3 sigma | -50.95 to +46.55 uV (mean -2.20, sigma 16.25) | +/-50 uV, missed |
| Output ripple, peak-to-peak differential, mean + 3 sigma | 19.3 mV (mean 9.0, sigma 3.4, worst sample 16.2) | at most 50 mV |

A second draw of 30 samples (`--seed 7`, same commit) read the offset at -51.30 to
+41.67 uV (sigma 15.50) and the ripple at 29.3 mV. The offset row is open
(signoff/pending): its sigma is above the 9.0 uV that the model's sensitivity rows
sum to, and the cause of the rest is not isolated.

The noise figure is an estimate from `.noise` with the choppers held in one phase
(noise bench, input-referred at 1 MHz, gain 32, extracted core, CI run); the chopped
density at baseband is the model's (section 11). The limit is 30 nV/rtHz.

| Corner | Input-referred noise at 1 MHz |
|---|---|
| tt | 22.0 nV/rtHz |
| ss_cold | 20.4 nV/rtHz |
| ss_hot | 23.6 nV/rtHz |
| ff_hot | 23.8 nV/rtHz |

![Input-referred noise density](model_noise.png)

The currents are given below (supply and sleep benches, extracted core, CI run). The
sleep figure is the product's: the amplifier with enable low and the clock running,
and the sequencer's header block with the sequencer's rail held at 0 V (the
largest voltage across its off header). The sleep bench runs at 85 C at every
corner's process and supply.

| Parameter | Value | Limit |
|---|---|---|
| Active supply current, tt, gain 32, chopping | 100.7 uA | at most 120 uA |
| Sleep current at 85 C, tt / ss / ff_hot | 2.26 / 1.83 / 3.09 nA | at most 200 nA |
| of which the sequencer's header block (seqpwr bench, schematic) | 0.010 nA (tt), 0.013 nA (ss_hot), 0.022 nA (ff_hot) | |

While enabled, the sequencer adds its own current from its rail, outside the supply
bench: its Liberty leakage is 584.6 nA at the fast hot library corner
(ff_100C_1v95, flow bench, routed netlist), and the flow's power report at 1 MHz
gives 1.3 to 1.9 uW of switching power (about 1 uA). In sleep its rail is cut
(section 13).

## 7. Input common-mode range

The sense inputs may sit anywhere from 0.3 to 1.1 V, each pin within 0 to 1.4 V at
gain-1 full scale. CH1 and the unit selects are bootstrapped NMOS switches with their
bodies at vss, so no switch junction is forward biased at rest over that range. The
gain bench runs at full scale at gains 1 and 32 at both ends of the range at tt in
every CI run (rows function_cm_low and function_cm_high), with the results below.

| Input common mode | Gain 1 | Gain 32 |
|---|---|---|
| 0.3 V | -0.059 dB | -0.034 dB |
| 0.9 V | -0.028 dB | +0.009 dB |
| 1.1 V | -0.019 dB | -0.007 dB |

The switch cells' device voltages over that range are in the design review, section 6
(make stress): no pair ever beyond 2.2 V and no junction forward by 0.4 V for 1 ns;
at ff_hot and 1.98 V, CH1's xnk holds 2.03 V for tens of ns with a pin at 0 V.

## 8. ADC interface

The ADC's sampler must track the output, charge-conserving or buffered, and must not
be discharged between samples: it then takes charge only as the output moves, which
the 2 pF load of every bench stands for. A sampler reset to vcm after every sample at
1 MHz loads each output with 2 uS and costs loop gain. `make sampler` (plain ngspice,
tt, schematic, 2 pF a side reset to vcm every cycle through kit switches, circuit of
commit b6a3b41, whose signal path is unchanged since) measured -0.56 dB at gain 1 and
-1.34 dB at gain 32, against the 0.3 dB gain limit, so a resetting sampler is not
allowed.

The ADC must average over whole chop periods. Each output carries the chop ripple
of section 6, a triangle at 1 MHz, which a whole-period average removes.

## 9. Chop clock duty

The chop phases are taken from both edges of the clock, so a duty error leaves a part
of the OTA's own offset in the output. `make duty` (plain ngspice, tt, schematic, chop
bench at reltol 1e-4 with 1 mV put in series with one OTA input gate, circuit of
commit b6a3b41) read the input offset below.

| Clock duty | Input offset with 1 mV of OTA offset |
|---|---|
| 49% | -26.9 uV |
| 50% | +4.4 uV |
| 51% | +35.6 uV |

That is 31 uV of input offset per mV of OTA offset per 1% of duty. The OTA's offset
is about 3 mV at 3 sigma (the ripple row's triangle implied 2.9 mV in the record of
b6a3b41), so each 1% of duty error adds about 94 uV at 3 sigma. The chop clock's
duty must be within 50 +/- 0.1% (1 ns at 1 MHz): there the duty term adds about
3 uV of sigma to the offset's 16.25 uV (section 6), an estimate from these figures,
not a run.

## 10. Test procedure

In test mode the sequencer connects the ladder's 1/64 step (ref/64, 18.75 mV at
1.2 V) to the input capacitors and steps the six gains. The production tester runs
the following steps.

1. Apply the supply, the 1.2 V reference and the 1 MHz chop clock; the sense inputs
   may stay connected.
2. Raise en. The bias starts and the amplifier resets its input nodes (section 5).
3. Raise test. On the second clock edge after test and en are both high the
   sequencer raises lsel and sets code 0. The amplifier restarts its eight-cycle
   reset on that change.
4. For each code k from 0 to 5, the code is held for 64 chop cycles counted from its
   change, and strobe is high during the 64th cycle. Average the output over the
   32 whole cycles that end at the strobe's rising edge.
5. Compare each average with 2^k x ref/64. The part passes if every code is within
   +/-0.3 dB.
6. After code 5's strobe the sequencer holds code 5. Lower test to leave; the
   sequencer passes gin through again, and the amplifier restarts its reset.

Lowering en or test at any time clears the sequencer, and the next entry starts at
code 0 with a full 64 cycles.

The testmode bench runs the whole amplifier (extracted core) with the sequencer
compiled by Verilator in d_cosim behind its header block, at each corner: enable at
0.5 us, test at 11.3 us, then codes 0 and 1 on the ladder's step, each judged as the
tester does over the last 32 cycles before its strobe (CI run; limit +/-0.3 dB,
at least two strobes). The ladder's step is also measured on its own: the tap's
output against ref/64, and the step's error at 3 sigma of the kit's res_high_po
body and head matching (row ladder_step_match, limit +/-0.1 dB).

| Corner | Gain error, code 0 | Gain error, code 1 | Strobes | Entry reset | Ladder step at 3 sigma |
|---|---|---|---|---|---|
| tt | -0.003 dB | +0.013 dB | 2 | 7.0 us | 0.076 dB |
| ss_cold | -0.008 dB | +0.008 dB | 2 | 7.0 us | 0.077 dB |
| ss_hot | +0.033 dB | +0.044 dB | 2 | 7.0 us | 0.076 dB |
| ff_hot | +0.023 dB | +0.035 dB | 2 | 7.0 us | 0.076 dB |

The gain errors above are against the nominal 2^k x ref/64, as the tester
compares, so they include the tap's own error: the step measured at the tap is
18.89 mV at tt against 18.75 mV, +0.07 dB. At full scale (testfs bench, ss_cold, test and lsel held high by the
pins at code 5, 0.60 V differential out, reltol 1e-4) the gain error is -0.011 dB.

## 11. Model

The Python model (`model/`) computes the gain error from the loop gain, the
capacitor ratio and the parasitics, with CH2's recharge of Cfb at every chop edge
and the vg step; the offset from the matched pairs' shares and charge injection;
the ripple and the noise with chopper folding; and the wake-up. Its parameters come
from block simulations that its bench runs at the same corner (the OTA's gm, gain
and capacitances, vg's parasitic capacitance, the noise density, CH2's recharge),
and from the netlist's capacitor sizes. Its bench also runs a short whole-amplifier
deck for the transistors' gain error at gain 32. The table gives its figures in the
CI run (row model_gain32: model minus transistors, limit +/-0.05 dB).

| Corner | Transistors, gain 32 | Model, gain 32 | Model minus transistors | Model staircase, worst code | Model wake-up | Wake bench |
|---|---|---|---|---|---|---|
| tt | -0.020 dB | -0.025 dB | -0.005 dB | -0.025 dB | 23 us | 23 us |
| ss_cold | -0.023 dB | -0.020 dB | +0.003 dB | +0.047 dB | 29 us | 29 us |
| ss_hot | +0.014 dB | +0.015 dB | +0.001 dB | +0.088 dB | 27 us | 28 us |
| ff_hot | -0.019 dB | -0.014 dB | +0.004 dB | -0.014 dB | 19 us | 19 us |

The staircase at tt (row model_staircase, limit +/-0.3 dB) is drawn below with the
transistors' point at gain 32. The gain bench's figures (section 5) are full-scale
chop-period averages of the whole amplifier; the model's are its own equations.

![Gain staircase, model](model_staircase.png)

The model's other figures at tt, against the transistors' where a bench measures the
same:

| Figure | Model | Transistors (CI run) |
|---|---|---|
| Offset sigma over mismatch | 9.0 uV (mean +2.4) | 16.25 uV (mean -2.20), 30 samples |
| Ripple at mean + 3 sigma | 25.4 mV | 19.3 mV |
| Noise density at 1 MHz, choppers held | 22.5 nV/rtHz | 22.0 nV/rtHz (.noise) |
| Chopped noise density at baseband | 22.0 nV/rtHz | not measured |

The model's offset sigma at ss_cold and ss_hot is 27.6 and 46.4 uV, almost all from
the PMOS cascodes, where they have least headroom; no transistor mismatch run covers
those corners, so this stays an open item (signoff/pending).

Duty-cycled noise: the model draws 10,000 slots, each a sleep, a wake (the vg reset
samples the input node's kT/C noise) and a 16-period average, and gives the spread
of the per-slot average referred to the input: 3.65 uV rms at tt (3.62 uV from its
closed form), 3.24 uV at ss_cold, 3.82 uV at ss_hot, 4.01 uV at ff_hot.

![Duty-cycled noise](model_slots.png)

## 12. Layout

The drawn core (OTA, CH3 and CMFB) is 81.5 x 137.0 um, drawn in Magic from
`layout/core.tcl`; it passes the kit's DRC in KLayout and Magic with zero errors and
matches its schematic in LVS (144 devices, 12 ports) in the CI run.

![Drawn core](core_layout.png)

The sequencer reapia_seq is routed by the kit's stock OpenROAD flow (sky130hd,
`flow/run.sh`): 76 cells, 12 flip-flops. In the CI run (flow bench) the worst
setup slack is 299.38 ns at the slow library corner (ss_100C_1v60) and the worst
hold slack 0.166 ns at the fast one (ff_n40C_1v95), each with a 5% derate at the
1 MHz clock; routing DRC, antenna, KLayout DRC and Magic DRC violations are 0.

![Routed sequencer](seq_layout.png)

## 13. Sequencer supply header

The header block reapia_seqpwr (netlist/reapia_seqpwr.spice) cuts the sequencer
from vdd in sleep: a pfet_01v8 4/0.5 header to its rail, a discharge device that
holds the rail at vss in sleep, 10 pF of MIM on the rail, a delayed enable for the
sequencer's en pin, and a clamp to vss on each of its five outputs while en is low.
The sequencer keeps no state in sleep, and the delayed enable rises only once its
rail is up, so the asynchronous clear holds its flip-flops while the rail comes up.
The seqpwr bench runs the block on a stand-in domain (the cells' pin capacitance,
0.41 pF, and the flow's switching charge at 1 MHz drawn at each rising clock edge),
schematic, CI run.

| Corner | Block's sleep current | Rail to 90% after en | Rail up to delayed enable | Clamps on after en falls | Rail droop while clocked |
|---|---|---|---|---|---|
| tt | 0.010 nA | 118 ns | 382 ns | 226 ns | 85 mV |
| ss_cold | 0.008 nA | 218 ns | 415 ns | 275 ns | 70 mV |
| ss_hot | 0.013 nA | 176 ns | 517 ns | 423 ns | 70 mV |
| ff_hot | 0.022 nA | 80 ns | 330 ns | 183 ns | 105 mV |

The row seq_enable_margin (at least 100 ns) judges the delay from the rail's
90% point to the delayed enable, and seq_rail_droop (at most 160 mV) the droop.
