# REAPIA design failures

Each entry names what failed, its cause and its fix, in the order met. Figures are
from the schematic at tt unless a corner is named.

## Core (OTA, CH3, CMFB)

**Mirror ratios off by 20 to 45%.** The first bias legs used different widths at one
length and the tail was one wide device. Cause: the kit's narrow-width threshold shift
and Vds mismatch between legs. Fix: one PMOS unit (2/1.5) and one NMOS unit (2.5/1.25)
throughout, ratios set by unit count; ratios now within about 5%.

**Output common mode 34 mV low.** The PMOS sources run at 0.3 V Vsd while the CMFB
output diode sits near 1.1 V, so the unit ratio gave less current than counted. Fix:
one more source unit per side against the two diode units.

**Thermal noise 12.4 nV/rtHz from the OTA alone.** The NMOS sinks ran in weak
inversion with a large gm. Fix: long sink units (1/6) with their own master.

**CMFB lost the common mode at full swing, ss_cold.** Sense devices at 4/1 drove the
low side's split tail into triode at 0.48 V; the output common mode fell to 0.80 V at
+/-0.65 V differential. Fix: sense devices 40/0.5 in deep weak inversion.

**Matched units drawn as one instance.** The PMOS sources and NMOS sinks were single
instances with a multiplier, so a mismatch run would draw one unit's spread for the
whole device. Fix: every unit of a matched device is its own instance.

## Bias and ladder

**Output mirror 5.5% low.** The cascode-gate diode put the output mirror sources at
0.21 V against 0.57 V on the master. Fix: a weaker cascode-gate diode (l = 16) and
21 resistor units instead of 22.

**Start-up injector on the PMOS gates.** Pulling the PMOS gate down raised bias-good
4.7 to 7.6 us before the current reached 90%, and the injector stopped early. Fix:
inject into the NMOS diode node, so the replica sink leads and holds bias-good low.

**Self-limiting injector stalled on a supply ramp.** A series device gated by the PMOS
gate cut the enable overshoot but stalled at 0.37 V during a ramp. Fix: one long
injector (0.42/8) gated by the start-up logic alone; the cost is a 2.3x overshoot of
the output current for about 0.3 us after an enable edge.

**No model bin above L = 20 um.** nfet_01v8 at l = 30 has no valid model. Fix: every
device at L <= 20 um.

**Mismatch spread overstated with m alone.** A kit transistor with m but no mult gets
the mismatch of one finger. Fix: mult equal to m on every multiplied kit device.

**Test input 0.2 to 0.5 dB low at gains 1 and 2.** The first testmode runs (sequencer
in d_cosim, extracted core, default tolerance) read -0.28 dB at tt and -0.49 dB at
ff_hot at code 0, and the figure moved by up to 0.2 dB with the step limit. Cause:
CH1's test pair takes its boot charge and its plates' charge from the ladder taps,
about 16 kOhm behind each, and vtn is also vcm, so the two taps rang unequally by
about 20 mV for tens of ns after each chop edge. A 16 kOhm source on the pin pair
cost only 0.03 dB, so the source resistance alone was not the cause. Fix: a MIM cap
from each test tap to vss (1 pF read -0.035 dB worst over the four corners; the
ladder now has 2 pF a tap, for its doubled units below).

**Ladder step 0.117 dB at 3 sigma.** The unit (2.85 x 11 um) was sized from the
body's 2.06 %um matching alone; the kit also mismatches each unit's heads, 8% of
that unit's resistance, so the testmode deck's ladder check read 0.117 dB against
the 0.1 dB of design review B4. Fix: units of 2.85 x 22 um, 0.076 dB; the ladder
draws half the reference current.

## Capnet

**Mid-rail switch resistance.** A 4/8 um transmission gate measured 1.86 kOhm at
0.9 V and was nearly open at ss_cold, because both devices sit near threshold there.
Fix: CH1 and unit-select switches widened to 254 and 226 Ohm at tt. ss_cold is still
about 5.7 kOhm and is open work.

**Sleep leakage of short PMOS.** A pfet at l = 0.15 leaks 52 nA/um at ff_hot. Fix:
every pfet facing vdd in sleep at l >= 0.25 (drivers) or 0.5 (logic).

**Metastable stored copies.** The first operating point left two unclear copy flops at
mid-rail, drawing 8 uA in sleep. Fix: every flop has a clear.

**Reset timer one cycle long instead of 16.** On release of the clear, ripple stages
whose clock was high jumped to 1, because the clear forced only the master output.
Fix: the clear drives the master through a NAND so both latches hold 0.

**Gain 32 average 3.8% low from CH2 injection.** Besides the Cfb recharge, CH2's
channel charge moved the plates by 15 mV in the gap. Fix: CH2 at 0.42/0.84 um.

**Non-overlap 6 ns instead of 10 ns.** The delay inverters were too short. Fix:
l = 5.5/2.2 um.


**Mid-rail switches open at ss_cold (design review C4).** At 0.9 V, 1.62 V and -40 C
the first CH1, unit-select and CH2 gates measured 5.8 kOhm, 43 kOhm and 1.1 MOhm
(plain ngspice, both devices near threshold): gain 32 -0.86 dB there. Fix: bootstrapped
NMOS switches for CH1 and the unit selects, 119 to 380 Ohm over 0 to 1.6 V at ss_cold.

**Boot-cell wells on the boot node.** With a switch on and its input near 0 V the boot
node sat 0.24 V below vdd and forward-biased the recharge PMOS. Fix: a shared well held
at the higher of vdd and the boot node. The first well switch, gated from the boot
node, let the well fall 0.6 V below vdd at turn-on; it is now gated from the switch
gate and weaker than the other.

**Boot charge lost through sleep.** CH1 and CH2 sat on through sleep and would have
lost their boot charge. Fix: every bootstrapped switch is held off while the
asynchronous reset is high, so each boot cap charges when the reset starts.

**Bootstrapped CH2 late or dead.** The outputs swing 0.6 to 1.2 V, so a bootstrapped
CH2 has to start with its input above vdd - Vt. It turned on 35 ns after its control
edge at ss_cold, against the CH3 lag of about 6 ns (fresh review), and the project's
own runs at ss_cold read +0.87 and +0.99 dB at codes 3 and 4 from one-period jumps of
the output; with the caps low (crossing at ss, 1.62 V, -40 C) the loop had no feedback
and the slot's output railed. Fix: CH2 a low-Vt transmission gate (2/0.15 and 4/0.35,
6.4 kOhm worst at ss_cold); ss_cold codes 0 to 5 then read +0.01 to +0.05 dB.

**Gain sensitive to the tolerance with the bootstrapped CH2.** The same ss_cold code-3
run read -0.06 dB at reltol 1e-3 (plain ngspice) and +0.29 dB at 1e-4, and +0.87 dB
through signoff: the late CH2 edge made the result depend on the step. The
transmission-gate CH2 was not rerun at 1e-4; at tt the previous circuit
moved by 0.015 and 0.033 dB (codes 3 and 5) from 1e-3 to 1e-4.

**Bootstrapped switches that never turned on (fixed).** `make crossings` at ss,
1.62 V, -40 C with res and cap low gave gain 1 at code 5 (15.3 mV out for 15 mV in);
the gain bench at code 5 read -2.0 dB at a 0.3 V input common mode and -30 dB at
0.7 V at ss_cold, and the slot -2.28 dB at 0.3 V at tt. A first guess (a select's on
rising while its onb was still high) led to a sequencing attempt that mended ss_cold
but left every select off at tt and ff_hot, and was reverted. Cause, found by saving
the cells' nodes in the tt 0.3 V gain run (build/dbg): bgood released arst, and with
it every switch, at no set time; the solver stepped 20 ns across that edge, the
unit selects pulled x up to 0.78 V from their plates, and the CH1 boot cells came out
with the boot cap's bottom at 1.37 V and xpg's gate at the boot node, a state in
which the turn-on device xnk has no gate drive. The same run with a 0.1 ns step
turned every switch on within 5 ns. Fix: the switches' release is taken from the
enable synchroniser's output (enan), which changes on a clock edge, so the fourteen
boot cells start where the solver, and the chip, have every other switch event.
After it (extracted core, runs in build/f1, f2, f4): gain bench code 5 at tt 0.3 V -0.008 dB; at
ss_cold 0.3 V +0.013 dB and 0.7 V -0.009 dB; slot at tt 0.3 V -0.024 dB.

**Decks with capnet's subcells broke.** The pm and noise benches build capnet's
analog path from its subcells and still named the removed transmission gates. A held
bootstrapped switch has no dc state (its boot cap floats), so these small-signal
benches now hold each switch that is on with a stand-in: its main device with its gate
0.8 vdd above its input, as the cell holds it.

**Boot cells beyond 2.2 V at their edges (design review D2).** At ff_hot and 1.98 V
the CH1 cells' xpg drain-source, xph gate-source and xpc gate-drain peaked at
2.455 V, xnk at 2.29 V, and the pfet wells were forward by 0.60 V (make stress on the
cells as they were, all four ff_hot cases). Cause, from the cell deck alone at
ff_hot: at turn-on, not turn-off, xnk emptied h into the boot cap while its bottom
plate floated (the weak xnb was already off), lifting both plates by 0.43 V with g
still at 0. Fix: CH1's driver drvb lets on lead onb by one stage, xnb 2/0.5 holds the
bottom plate while xnk acts, and xpc 4/0.5 holds the top at vdd while g takes its
share; top to g 2.09 V for under 1 ns in the cell deck, and CH1 turns on in 4.6 ns
at ss_cold instead of 5.7.

**First drvb too fast on onb.** A third stage as strong as the second pulled n1 down
before g and put 2.17 V on xnc (cell deck, ff_hot). Fix: that stage at the first
stage's size.

**CH2's well switch in the switched well.** With xwv's source at vdd inside the well
that follows the output, that junction held the well 0.75 V forward-biased below vdd
for the whole on phase (make stress, ff_hot, code 0, 0.3 V). Fix: xwv in a well of
its own at vdd.

**A wide standard-Vt CH2 lost gain.** CH2 rebuilt on standard devices at 16/24 um
(12 kOhm, 1.02 ns at ss_cold) read -0.230 dB in the slot at ss_cold, against
+0.097 dB with the low-Vt gate, and the gain bench -0.166 dB at code 5 there.
Cause: each chop edge recharges the plate's own capacitance (60 fF beside Cfb) from
the outputs, a switched-capacitor load on the OTA output. Smaller gates at ss_cold
(slot, extracted core, 22.4 pF bank): 8/12 um -0.159 dB, 4/6 um -0.084 dB (2.76 ns),
2/3 um +0.152 dB (4.46 ns, the plate still moving when CH3 changes its pair). Fix:
4/6 um; the project's own time-constant row, first written at a quarter of CH3's lag
(1.25 ns) for the wide gate, is at 3 ns, 60% of the lag, with the on resistance
(70 kOhm) that gives it.

## Whole amplifier

**Gain 32 average -0.30 dB in the first joined slot.** Loop gain, Cu and OTA current
moved it only by hundredths of a dB. Cause: CH3 entered the new phase together with
CH1 and CH2, so the OTA integrated the few-ns vg transient while Cin recharged through
the source and switches and Cfb recharged from the outputs; that integral is a fixed
fraction of the signal each edge. Fix: the rising edges of phi1 and phi2 come one
delay stage (about 5 ns) after CH1 and CH2, so CH3 keeps both pairs on, which blanks
the OTA, until the transient has passed. -0.17 dB at tt and -0.27 dB at ss_hot in a
short gain-32 deck; a 20 ns lag was worse (-0.20 dB at tt) because the blanking eats
transconductance time.

**Chopped loop error larger than its budget.** With Cu = 40 fF and a 42 uA tail the
OTA alone gave -0.24 dB with ideal capacitors and switches. Cause: the Cfb recharge
at each chop edge, 4 fchop Ctot/gm1, with Ctot raised by 0.55 pF of input-pair
capacitance. Fix: Cu = 25 fF and a 60 uA tail with 6 uA cascodes, -0.17 dB on the
same deck.

**Operating point for the small-signal benches lost the timer state.** A nodeset on
the reset-timer flops was dropped when ngspice fell back to gmin stepping, so the
operating point came up in reset. Fix: the pm and noise benches place capnet's
switches, arrays and capacitors themselves, with the switch gates held in phase 1 by
bench sources, and give vg a 1 TOhm path.

**`meas` cannot read a noise plot.** ngspice limits `meas` to tran, dc, sp and ac.
Fix: the noise bench writes the spectrum and the post script reads it at 1 MHz.

**Phase margin unreadable at 85 C.** With a 1 TOhm bench path at vg, junction leakage
of the off switches moved vg by volts and the OTA saturated, so the loop gain never
reached unity. Fix: a 1 GOhm path, which moves vg by under a millivolt and adds no
noise of note; the margin reader also starts at the first rise above unity, because
that path holds the loop gain below unity at the lowest frequencies.

**Residual offset of 81 uV sigma at gain 32 (fixed).** The 30-sample chop run at tt
gave mean +/- 3 sigma of -245 to 242 uV against 50 uV. The first note blamed chop-edge
transients in the OTA; the review's one-gate sensitivity run (C1) found the cause: the
unchopped cascodes' Vt difference stepped each folding node at every chop edge, and
the input pair's gate-drain capacitance carried the step to vg (53.7 uV per mV on one
PMOS cascode gate). Fix in three steps, each measured by `make sens`: input-pair
cascodes (28.0 uV root sum of the shares); a CH3 phase latch (see below); a
vss-referred cascode gate (9.2 uV).

**Cascode offset share through the CH3 gap.** With the input-pair cascodes, the
cascodes still gave 16.9 (PMOS) and 11.5 (NMOS) uV per mV on one gate. CH3 was gated
by the other phase, so both pairs were on through the whole gap of about 15 ns per
edge, and the two cascodes then shared one source and split its current by their Vt
difference. Fix: a latch in the core, set by phi1 and reset by phi2, so CH3 changes
pairs once at the next phase's rising edge with one gate delay of overlap. The NMOS
cascode fell to 2.1 uV per mV.

**PMOS cascode offset tripled by a headroom fix.** The vdd-referred cascode gate stack
left the PMOS cascode in triode at 1.2 V out at ss_hot (0.07 V across it). Resizing the
stack's foot (w=2 l=5) fixed the headroom but cut the PMOS sources' vsd at tt to
0.21 V, tripled their output conductance (13 uS for 32 units), and raised the PMOS
cascode's figure to 27.6 uV per mV. Fix: the cascode gate referred to vss (one bias
unit into res_high_po, a drop that rises with temperature), so the supply above
1.62 V goes to the sources: 0.35 V at tt, 5.7 uV per mV.

**Full scale at gain 1 loses 0.5 to 0.6 dB at 85 C (fixed).** The whole run gave
-0.62 dB at ss_hot and -0.46 dB at ff_hot at code 0. Probable cause, never isolated
by a run of its own: each CH1 pfet had its well on its pin, so its other junction was
forward biased at full scale. Fix: bootstrapped NMOS switches with their bodies at
vss (review C5); code 0 at ss_hot and ff_hot is now within 0.1 dB (README).

**Full scale at gain 32 loses 0.43 dB at ss_hot (fixed).** The PMOS cascode's gate
bias did not track temperature, leaving it in triode at 1.2 V out at 1.62 V. Fix: the
vss-referred cascode gate above; gain 32 at ss_hot went from -0.29 to +0.04 dB in the
OTA's own run.

**Whole CI takes 33 to 45 minutes against the 30 aimed at.** The clean-clone runs of
345ebe4 and 902b1d9 took about 33 and 45 minutes on 8 cores, about 360 core-minutes,
with a second amplifier for the resetting-sampler figure (B1) in every gain run (about
four times the bench's time even asleep). Fix: that figure moved to `make sampler`
(gains 1 and 32 at tt); decks shortened to their measured settling; the chop deck at
the default tolerance with its 10 ns step limit (below). The clean-clone `.ci/run` of
ded6378 (empty HOME, 8 cores): 47 minutes (2,820 s) of wall time, 337 core-minutes of
ngspice runs (each run's log from its creation to its last write, summed).

**Wake-up at ss_cold read 67 us (design review C2).** The first whole run read its
period averages leaving the 0.1% band long after settling. Cause: the deck ran at the
default reltol (1e-3, with a 20 ns step limit), whose error is as large as the band.
Runs of the present deck at ss_cold (schematic, `signoff sim ... wake --corner
ss_cold`, then its run.sp by hand with the tolerance or step changed) all read 30 us:
- 1e-4 with 20 ns: latest period average at most 0.019% off the final value after 32 us;
- 1e-4 with 10 ns: 0.023%;
- 1e-3 with 10 ns: 0.068%, with a final value 0.27% higher.

Fix: the deck keeps 1e-4, which is the margin against the band. `make tol` reruns it
at 1e-5.

**Chop offset moved 25 to 29 uV with the step limit.** To save sign-off time, the chop
deck was tried at the default tolerance with a 20 ns step limit. Two mismatch samples
at tt (extracted core, input-pair cascodes) gave:

| Sample | 1e-3, 20 ns | 1e-3, 10 ns | 1e-4, 20 ns | 1e-4, 10 ns | 1e-5, 10 ns |
|---|---|---|---|---|---|
| 1, offset | -17.43 uV | 7.08 uV | 7.31 uV | 7.39 uV | 7.50 uV |
| 2, offset | 40.40 uV | 11.75 uV | not run | 11.83 uV | not run |
| 2, ripple | 16.15 mV | 34.02 mV | not run | 33.98 mV | not run |

Cause: at the default tolerance the 20 ns limit lets the steps between chop edges grow
enough to bias the floating vg charge. Fix: the chop deck keeps its 10 ns limit at the
default tolerance. The offset then moves by at most 0.31 uV at ten times tighter, and
`make tol` shows this on each change. The deck costs about a third of its time at 1e-4
(nominal tt on a loaded machine: 72 s against 214 s of CPU).

**Chop offset off by 46 uV at the default tolerance, with the new capnet.** After the
bootstrapped switches and the phase latch, mismatch sample 1 at tt (extracted core,
the chop deck of commit 130239a, runs in build/ofs) read 57.8 uV at reltol 1e-3 with
the 10 ns step limit, and `make tol`'s earlier check (0.31 uV) no longer held:

| Run of sample 1 | Offset, 28 to 31 us | Period averages, 20 to 31 us |
|---|---|---|
| 1e-3, 10 ns, pwl window marker (the deck) | 57.80 uV | 36.5 rising to 62.9, then 61.8, 57.8, 53.9 |
| 1e-3, 10 ns, no marker | 63.16 uV | 36.5 rising to 63.2 |
| 1e-3, 10 ns, pwl marker, KLU | 57.80 uV | as the deck |
| 1e-4, 10 ns, pwl marker | 11.54 uV | 12.6, then 11.3 to 12.2 |
| 1e-4, 10 ns, no marker | 11.12 uV | as above |
| 1e-4, 10 ns, B-source marker, KLU | 11.50 uV | as above |
| 1e-4, 20 ns, B-source marker, KLU | 11.43 uV | as above |

Cause: at 1e-3 the floating vg charge drifts after the reset (46 uV in that sample,
where a tenth of the limit is 5 uV), and the window marker's own breakpoints at
28 us moved the offset by a further 9 uV. Fix: the chop deck runs at 1e-4 (and
`make tol` reruns it at 1e-5), every window marker is a B source (no breakpoints),
the step limit is 20 ns (11.43 against 11.50 uV), and KLU solves the matrix (the
same 57.80 uV at 1e-3; 324 s against 562 s for the run at 1e-4, on the same loaded
machine). The earlier
sigma of 18.6 uV came from the 1e-3 deck and is void.

**Chop offset at 1e-5 away from 1e-4 and 1e-6 (fixed: the check, not the deck).**
`make tol` on commit de65441 (sample 1 of two at tt, extracted core) read the offset
at 11.43 uV at the deck's 1e-4 and -23.92 uV at 1e-5, a move of 35 uV against the
5 uV that a tenth of the limit allows; by hand, 1e-6 read 10.7 uV, and 1e-4 with
trtol 1, gear or chgtol 1e-16 read 10.4 to 10.9 uV (build/ofs). On b6a3b41 the same
target read 11.44 against -0.72 uV and a ripple of 6.35 against 25.4 mV, and the
1e-5 run's log said "No compatibility mode selected". Cause: signoff starts ngspice
with its own start-up file (sky130's hsa compatibility, one thread, no model check),
and the target's tighter rerun, a copy of signoff's run folder, ran without it; the
hand runs had benches/spiceinit. Fix: the target puts benches/spiceinit, the same
lines, into the rerun's folder. `make tol` on b6a3b41 then: offset 11.44 and 11.12
uV, ripple 6.35 and 6.36 mV, wake-up at ss_cold 26 and 26 us; all hold.
**The slot's own wake-up figure wandered.** At the crossing ss, 1.62 V, -40 C with res
and cap low, the slot deck at the default tolerance (after the switch-release fix)
read period averages wandering by 0.5% around 0.486 V for 40 us, so its post found
no wake-up at all and the run gave no figure; at the other crossings the same figure
read 54 to 60 us, and 60 us at tt with 0.3 V in, where the wake bench reads 24 to
31 us at the sign-off corners. The same run at reltol 1e-4
(build/f3t) settled within 0.05% from 32 us: +0.004 dB, wake-up 27 us. Cause: a
figure judged at 0.1% from a deck at 1e-3. Fix: the slot prints its gain error and
supply current only, and the wake-up time is the wake bench's, at 1e-4 (a slot at
1e-4 took about 17 minutes a run on the loaded machine, against the CI budget).

**`make sens` did not fail on a missing figure.** Found by reading the target, not in
a run: the loop that read each case's offset was piped into the table's awk and
`tee`, so its `exit 1` ended only the loop's subshell and the target's status was
tee's. Fix: the figures go to build/sens/figures.txt first and the table is built
from that file; the target fails on a missing figure or size, an unknown device type
or a row count other than the case count.

**`make slot` failed on a fresh clone.** With the drawn core in the sign-off, the
slot's runs need build/layout/reapia_core.gds, and the slot target did not draw it
(clean clone with an empty HOME: "there is no file build/layout/reapia_core.gds").
Fix: the target depends on `make layout`.

**Ripple over its row after a new mismatch draw (fixed).** The reset timer's fourth
flip-flop went (commit 63a008c, eight-cycle reset), and every device after it in the
netlist drew new mismatch values with the same seeds. That commit's clean-clone CI
run read the ripple at 50.9 mV at mean + 3 sigma (mean 19.3, sigma 10.6 mV, worst
sample 50.5 mV) against 50, where the draw before read 39.8 mV; the offset met,
-32.5 to +22.6 uV. Per-period reads of the worst sample: 47.7 mV at zero input, a
steady triangle, so the OTA offset's triangle gm1 Vos (T/2) / C_L, and not the
reset, set it; the row had no margin for the spread between two 30-sample draws.
Fix: the compensation bank grows from 10 to 13 MIM units a side (14 to 18.2 pF, C_L
about 21 pF), which scales the triangle by about 0.8 and the loop's time constant at
gain 32 from 1.4 to 1.75 us; the chop, gain and startup decks' settling windows grow
with it. Result in the table of the README (CI run of b6a3b41).

**Ripple margin rode on the draw (design review D4).** With 18.2 pF a side the
sign-off's draw read 35.7 mV at mean + 3 sigma and a second draw of an earlier
circuit 45.2 mV. Cause, from sensitivity runs at tt (chop bench, schematic, no
mismatch): the triangle is 15.1 mV per mV of OTA offset (gm1 T/2 / C_L with the
model's 612 uS and 20.4 pF gives 15.0), the deterministic part only 3.1 mV at
15 mV in, so the row follows sigma(Vos), 0.76 to 0.9 mV, which predicts 33 to
40 mV. Fix: 16 bank units (22.4 pF a side), within the wake-up stretch (29 us at
ss_cold against 30; 17 units would reach 30 in the model).

**Chop windows too early after the bank grew.** With 1 mV on one input gate the old
windows read 16.48 mV and 4.68 uV against 15.46 mV and 4.32 uV in later ones. Fix:
the chop, gain (gains 16 and 32), slot, startup and testfs windows later by the
time constant's ratio, the chop deck to 40 us.

**Gain 8 read before it settled at ss_cold.** With the 22.4 pF bank the gain bench
read -0.343 dB at ss_cold, code 3, its period averages still rising by 1.4% a
microsecond through the window 6 us after the step; the CI of dba2844 shows the same
rise (7.84 to 8.01 over that window). Cause: the input pair's gate capacitance on vg
keeps the feedback factor of gains 1 to 8 far below 1/(G + 1), so gain 8 settles
with about 1.25 us there, not the 0.5 us assumed. Fix: windows 8.5 us after the
reset and 10 us after the step for codes 0 to 3; -0.081 dB at ss_cold, code 3.

**Offset over its row after CH2 and the bank changed (open).** The clean-clone CI
of 9a72127 read -50.95 to +46.55 uV at mean -/+ 3 sigma (sigma 16.25 uV) and a draw
at seed 7 -51.30 to +41.67 uV (sigma 15.50), against +/-50 uV; the CI of dba2844
read sigma 14.4 uV, and the 22.4 pF bank with the low-Vt CH2 12.5 uV on one draw.
make sens at tt on 9a72127 reads the PMOS cascode at 5.62 uV per mV (5.72 before),
CH2's devices 0.99 and 0.15 uV of share, CH1 2.1 uV, and the model sums 9.0 uV, so
most of the transistors' sigma is in no sensitivity row. The draws are uncorrelated
sample by sample from one circuit to the next (correlation -0.08 between the CIs of
dba2844 and 9a72127), and the four sigmas agree with one value near 14.7 uV within
the 13% standard error of a 30-sample sigma: the row sits near its limit on any
draw, as the ripple did before the bank grew. Cause not isolated; the row is on the
pending list.

## Sequencer

**Sequencer output passed codes 7, 6 and 4 at the end of the last code.** The
routed netlist in Icarus with OpenSTA's delays, fast and slow corners: at the edge
that ends code 5, gout went 5, 7, 6, 4, 5 within 0.35 to 0.9 ns, where it must hold
5. Cause: the hold after the last code was a separate state (code 6) decoded back to
5, so two code bits switched while gout had to stay still; capnet's change detector
would restart the reset on such a pulse. Fix: the code register stays at 5 and the
cycle count stops on the last cycle of the last code, so gout is the register itself.
The same timing run then showed no gout change through the hold.

**Magic licon.8a inside the kit's clkdlybuf4s15 buffers.** The flow's own checks
passed, but Magic's flat full DRC of the routed sequencer marked 20 errors, two in
each of the ten clkdlybuf4s15 buffers that repair added for ports and hold. Fix: those
cells are excluded from the flow, and Magic's count is part of the flow's violations.

**Sequencer leakage over the sleep limit (fixed).** The flow's Liberty leakage of the
routed sequencer at ff_100C_1v95 is 584.6 nA (its 12 flip-flops 217.7 nA), 587.6 nA
with the amplifier's 3.0 nA against 200 nA. Fix: a supply header block,
reapia_seqpwr (pfet 4/0.5 from vdd to the sequencer's rail, a discharge device,
10 pF of MIM on the rail, a delayed enable and clamps on the five outputs). The
sleep bench with the block at ff_hot read 2.976 nA against 2.954 nA without it.

**Header block's enable gate overstressed at ff_hot (fixed).** The first NAND of en
and the delayed node x had x on the bottom device; x's fall after en coupled the
stack node to -0.1 V, 2.08 V across the top nfet for 1.5 us at ff_hot (seqpwr deck
at reltol 1e-5, every node saved). Fix: en drives the bottom device.

**Header bench's switching charge never ended.** An ngspice `pulse` with a pulse
width of 0 stays high, so the domain stand-in's current source never turned off
and the rail fell to -1.1 V. Fix: a 1 ps width.

## Layout

**Drawn core behind the netlist, twice.** `signoff extract` failed LVS after the
input-pair cascodes (34 nfets against 38) and again after the phase latch and the
vss-referred cascode gate (38 against 41). Fix: the device table of layout/core.tcl,
the one place for sizes and units, brought up each time; LVS matches 143 devices.

**Latch-up rule LU.2 after the phase latch.** The latch's gate nets added tracks and
raised the CH3 row by 2 um, so the middle of the bottom sink row came 15.9 um from the
nearest substrate tap (limit 15 um). Fix: a tap in the middle of the sink row, which
keeps its grid symmetric.

**CI over its budget (fixed).** The clean-clone run of ded6378 summed 337 core-minutes
of ngspice runs against 160 (47 minutes wall, eight runs at once). Measured causes:
each whole-amplifier run is memory-bound (a 6 us gain run took 13.6 s with about
three runs on the machine and 31.7 s with about nine), and the default solver's
factor step was a third of each run. Fixes: signoff runs at most four at once, KLU,
shorter gain windows at gains 1 to 8, enable at 0.5 us. The clean-clone run of
81950b2 then summed 237 core-minutes (61 minutes wall): gain fell from 87 to 40,
slot from 39 to 19, wake from 55 to 27, but the chop deck, now at reltol 1e-4, rose
from 126 to 132 (4.4 minutes a sample); the run of 1e40648 summed 247 (chop 139).
A profile of chop sample 1 (rusage, build/prof) showed three quarters of each run in
device evaluation, 62,000 Newton iterations for 11,418 time points, and about 165
time points within 40 ns of each chop edge after the reset, against about 75 an
edge during the reset. Solver settings did not serve: trtol 20 and 50 took 0.6 and 0.4 of the time
but read the offset 5.5 and 12.9 uV away, period averages jumping by up to 8 uV at 50;
bypass took 0.8 of the time and doubled the ripple; gear took as long; a 50 ns step
limit saved 2%. What served: the reset timer ends eight cycles after bias-good
instead of sixteen (the plan allows an earlier end shown at every corner; wake-up
fell by 8 us everywhere), every deck's windows moved with it, the wake deck's final
window sits at 36 us with a check that fails the run if that window still moves by
half the 0.1% band (instead of a window at 60 us), and the input common-mode rows run
the shorter gain deck. The clean-clone run of 63a008c summed 170 core-minutes in 43
minutes at four runs at once (chop 94, gain 34.5, wake 17.1). Chop sample 1 took
138 s with two runs on the machine and 230 s in that four-at-once run, so signoff
now runs two at once, as the 2-core machine that the budget is set for would: the
clean-clone run of b6a3b41 summed 155.3 core-minutes in 78 minutes (chop 91.3, gain
27.6, wake 14.0, slot 9.5, startup 9.4), within 160, with the deck lengths grown by
the compensation fix (ripple, above).

**Chop deck at 3e-4 (reverted).** To make room in CI for the test mode and the
model, the chop deck ran at reltol 3e-4: mismatch samples 1 and 2 at tt read 10.67
and 8.90 uV against 11.30 and 10.07 uV at 3e-5, in two thirds of the time of 1e-4.
The clean-clone CI of 1ae9842 then ran all samples at 3e-4; against the 1e-4 run of
the same draw (CI of 42232b8, stopped after 19 samples) the offsets moved by 2.9 uV
rms and by 7.8, 5.7 and 5.6 uV on samples 5, 11 and 17, beyond a tenth of the
50 uV limit. Cause: two samples were too few to show the tolerance's spread. Fix:
the deck is back at 1e-4.

**CI over its budget with the test mode and the model (open).** The clean-clone CI of
dba2844 summed 198 core-minutes of ngspice runs against 160: chop 95.0, gain 34.2,
testmode 18.0 (four corners), wake 14.9, slot 12.0, startup 10.6, model 4.5, the
planted faults 4.0, testfs 2.0, flow 1.0, the rest 1.9. The whole-amplifier runs
take longer on this machine than in the record of b6a3b41 (a chop sample 190 s
against 183 s, a gain run 73 s against 59 s). At two runs at once the whole CI
would take about 100 minutes of the 120-minute limit, so signoff now runs up to
four at once (51 minutes). Tried, besides the chop deck at 3e-4 above: the wake deck
at 3e-4 (27 against 26 us at 3e-5, a fifth of its time saved, not taken).

## Device-voltage measurement

**Gate-to-body peak moved with the step limit.** Masking |g - b| at the samples
where the channel was off moved one device's peak by 117 mV when the step was
halved, because the peak falls at the instant of turn-off. Fix: reapia.stress also
reads |g - b| at the interpolated turn-off instant; from 5 to 2.5 ns no peak of the
280 devices then moved by more than 1.3 mV (ff_hot, code 0, 1.1 V).

**Solver noise counted as stress.** At ff_hot the supply is the 1.98 V limit itself,
so nodes at 1.9800005 V counted: 210 devices and a 1299 ns "excursion". Fix: a
reading within 21 uV of a limit (reltol 1e-5 of the swing) is not counted as beyond
it, and held_1ns_v reports the highest level a pair keeps for over 1 ns, which shows
how far beyond the limit each really is.

**An invalid deck line passes quietly.** ngspice warns about an invalid line, skips
it and exits 0; make stress checks that each case's parameters were set in its deck,
but does not read ngspice's warnings (open).

