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

**Residual offset of 81 uV sigma at gain 32 (open).** The 30-sample chop run at tt
gives mean +/- 3 sigma of -245 to 242 uV against 50 uV. It does not follow the OTA
offset that the ripple shows. In one sample it stays at -143 uV with capnet's
mismatch switched off, and becomes +84 uV when the CH3 lag is removed, so it comes
from the chop-edge transients in the OTA rather than from the choppers' own charge.

**Full scale at gain 1 loses 0.5 to 0.6 dB at 85 C (open).** The whole run gives
-0.62 dB at ss_hot and -0.46 dB at ff_hot at code 0 with +/-0.6 V differential,
against -0.12 dB at tt. Probable cause, not yet confirmed by a run: each CH1 pfet has
its well on its pin, so an off switch whose other side sits at the opposite pin is
forward biased by the whole 0.6 V differential, and that diode leaks Cin's charge when
hot. The fix to try is a well on the higher of the two pins or on vdd with a wider
device.

**Full scale at gain 32 loses 0.43 dB at ss_hot (open).** The slot at 15 mV in gives
-0.27 dB at the same corner, so the loss grows with the output swing at 1.62 V. The
core's own deck showed the PMOS cascode 31 mV into triode at a 1.215 V output at
ss_hot, because its gate bias does not track temperature.

**Whole CI takes 33 to 45 minutes against the 30 aimed at (open).** The clean-clone
runs of 345ebe4 and 902b1d9 took about 33 and 45 minutes on 8 cores. The gain bench
carries a second amplifier for the resetting-sampler figure (B1) at every code and
corner. Plain ngspice at tt, code 1, on this machine: 79 s for the gain deck without
that amplifier, 307 s with it asleep and 338 s (code 0, through `signoff sim`) with it
running, so its matrix costs about four times the bench's time even in sleep. A deck
cannot leave it out at some codes, because the sign-off run keeps no `.if`. To try:
the B1 figure at gains 1 and 32 from a deck of its own.

## Benches, tolerances and sign-off time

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
at tt (extracted core, input-pair cascodes, runs in build/lead) gave:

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
