REAPIA gain error at one code, full scale, both polarities
* ---------------------------------------------------------------------------
* gain.sp  full-scale gain error at one code
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* full-scale differential input for the code
.param gnom = {pow(2, min(code, 5))}
.param vside = {0.3 / gnom}

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 0.5 us (the sleep state is the operating point), code pins from the
* row, test mode off
ven   ens  0 pwl(0 0 0.5u 0 0.502u {vdd})
ren   ens  en 1k
vg0   g0s  0 {vdd * (code - 2 * floor(code / 2))}
vg1   g1s  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg2   g2s  0 {vdd * floor(code / 4)}
vcode code 0 {code}
vtst  tsts 0 0
vlsel lsls 0 0
rg0   g0s  g0 1k
rg1   g1s  g1 1k
rg2   g2s  g2 1k
rtst  tsts test 1k
rlsel lsls lsel 1k

* sense input, +full scale then -full scale at the input common mode vicm
* (a row may set it at either end of the input common-mode range)
.param vicm = 0.9
vinp  inps 0 pwl(0 {vicm + vside} {tstep} {vicm + vside} {tstep + 10n} {vicm - vside})
vinn  inns 0 pwl(0 {vicm - vside} {tstep} {vicm - vside} {tstep + 10n} {vicm + vside})
rinp  inps inp 1k
rinn  inns inn 1k

* tracking 2 pF sampler
clp   outp 0 2p
cln   outn 0 2p
xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* averaging windows, one a polarity, four whole periods each. The reset ends
* 9.0 us after enable at tt (eight cycles after bias-good), about 0.5 us later
* at the slow corners. The input pair's gate capacitance on vg keeps the
* feedback factor of gains 1 to 8 well below 1/(G + 1), so gain 8 settles
* slowest of them: at ss_cold its period averages still rose by 1.4% a
* microsecond 6 us after the step (a time constant near 1.25 us, design
* failures). Their windows start 8.5 us after the reset and 10 us after the
* step, 7 and 8 time constants. Gains 16 and 32 (2.05 us at tt with the 22.4 pF
* bank, 0.1% in about 14.5 us; 1.7 us and 11.5 and 12.5 us with 18.2 pF): 14 us
* and 15 us. The marker is a B source, so the windows' edges put no breakpoints
* into the solver; the first window ends 0.5 us before the step, as its edge is
* read between time points.
.param tstep = {code < 4 ? 23.5u : 28u}
.param tsettle = {code < 4 ? 10u : 15u}
.param tend = {tstep + tsettle + 4.5u}
bwin  win 0 v = ((time >= {tstep - 4.5u}) && (time < {tstep - 0.5u})) || ((time >= {tstep + tsettle}) && (time < {tstep + tsettle + 4u})) ? 1 : 0

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
* KLU is the sparse solver: the same figures (0.006 dB apart at tt, code 5),
* a third of the default solver's factor time
.options klu
.tran 2n {tend} 0 20n

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win code
run
let vod  = v(outp) - v(outn)
let vid  = v(inps) - v(inns)
let voc  = (v(outp) + v(outn)) / 2
let en   = v(ens)
wrdata gain.txt vod vid en win code voc
.endc
.end
