REAPIA model: the transistors' gain at code 5, full scale both polarities, short
* ---------------------------------------------------------------------------
* model_amp.sp  whole amplifier, gain 32, +full scale then -full scale
* ---------------------------------------------------------------------------
* A template of python3 -m model.bench, which fills the fields between at
* signs. The amplifier is the gain bench's (benches/gain.sp): the same sources,
* load and code. What differs is only the timeline, cut to what the figure needs:
* - no clock edge before 3.1 us, so the bias current has settled (within 0.3% at
*   2 us and 0.02% at 3 us at ss_cold, model_bias.sp) before the loop starts;
*   then the reset counts its eight cycles on a 25 MHz burst of clock edges,
*   which the 1 MHz clock replaces at the reset's end (the capnet's done): the
*   burst sits in a 1 MHz high phase, so the switch-over leaves no short pulse;
* - at the reset's end, and again at the input's reversal, a bench current
*   source puts most of the charge that the outputs need onto them for 100 ns
*   (a kick), so the loop starts near its final output, and each polarity is
*   read from a few whole periods, extrapolated along the loop's own geometric
*   settling (model/amp.py). The kick changes the start only: the periodic
*   steady state, which the figure reads, does not depend on it. The first kick
*   puts 90% on, so that the loop's own settling from the rest gives its ratio
*   clearly; the second 98%, so that the ratio's error moves the extrapolated
*   output least.
* The run stops at the reset's end, and the control block then sets the kicks
* and the reversal by altering sources between stops (signal-path behavioural
* sources cost several times the time per point here): +full scale is read for
* three periods from 50 ns after the first 1 MHz falling edge after the reset's
* end (t_p0; that edge comes too soon after the reset's end for the boot caps
* that it turns on, so its switching is left out: what it does to the output
* decays with the loop's own settling); the input reverses 20 ns after them, in
* a quiet half period, and -full scale is read for two periods from 0.2 us after
* that (its kick over), along the settling ratio of the first three.
.include @HEADER@
.include @NETLIST@
.include @TOP@

* full scale at code 5
.param code = 5
.param vside = {0.3 / 32}
.param tburst = @TBURST@

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* clock: 1 MHz, high from 0.1 us + n us; the 25 MHz burst (10 pulses in each
* high phase from 3.1 us, none before) until the reset's end or tburst, whichever is first
vcks  cks  0 pulse(0 {vdd} 0.1u 2n 2n 498n 1u)
vckf  ckf  0 pwl(@BURST@)
bclk  clks 0 v = v(xdut.xcapnet.done) > {vdd / 2} ? v(cks) : (time < {tburst} ? v(ckf) : v(cks))
rclk  clks clk 100

* enable at 0.1 us (the sleep state is the operating point), gain code 5, test
* mode off
ven   ens  0 pwl(0 0 0.1u 0 0.102u {vdd})
ren   ens  en 1k
vg0   g0s  0 {vdd}
vg1   g1s  0 0
vg2   g2s  0 {vdd}
vtst  tsts 0 0
vlsel lsls 0 0
rg0   g0s  g0 1k
rg1   g1s  g1 1k
rg2   g2s  g2 1k
rtst  tsts test 1k
rlsel lsls lsel 1k

* sense input, +full scale then -full scale at 0.9 V common mode: vsgn is
* altered from +1 to -1 at the reversal
vsgn  sgn  0 1
vicm  icm  0 0.9
einp  inps icm sgn 0 {vside}
einn  inns icm sgn 0 {-vside}
rinp  inps inp 1k
rinn  inns inn 1k

* tracking 2 pF sampler
clp   outp 0 2p
cln   outn 0 2p
xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* the kicks: a current from outn to outp, altered to the kick's value for
* 100 ns at the reset's end and at the reversal
ikick outn outp dc 0

* the solver: the default reltol 1e-3 and trtol 20 to the reset's end (the
* reset only has to end with vg at vcm, and the count's burst costs half as many
* time points); from there the tolerance that the figure needs, reltol 1e-4 (1e-3
* read the gain 0.03 dB off 1e-5); and after the kick the default trtol 7, as
* at 20 the period averages scatter by up to 0.2 mV about the loop's geometric
* settling, and at 7 by 1 uV, which the extrapolation needs. KLU as in the decks.
.options klu reltol=1e-3 trtol=20
.tran 2n 40u 0 20n

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns xdut.xcapnet.done
stop when v(xdut.xcapnet.done) > @HALFVDD@
run
let t_done = time[length(time) - 1]
let t_p0 = 0.6u + ceil((t_done - 0.6u) / 1u) * 1u
let t_kick = t_done + 100n
let t_flip = t_p0 + 3.07u
let t_flip_kick = t_flip + 100n
let t_stop = t_flip + 2.22u
alter ikick dc = @IKICK@
option reltol=1e-4
delete all
stop when time > $&t_kick
resume
alter ikick dc = 0
option trtol=7
delete all
stop when time > $&t_flip
resume
alter vsgn dc = -1
alter ikick dc = @IKICK2@
delete all
stop when time > $&t_flip_kick
resume
alter ikick dc = 0
delete all
stop when time > $&t_stop
resume
echo "t_done = $&t_done"
echo "t_p0 = $&t_p0"
echo "t_flip = $&t_flip"
let vod  = v(outp) - v(outn)
let vid  = v(inps) - v(inns)
let done = v(xdut.xcapnet.done)
wrdata amp.txt vod vid done
.endc
.end
