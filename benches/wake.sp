REAPIA wake-up at gain 32 with 15 mV in
* ---------------------------------------------------------------------------
* wake.sp  enable to 0.1% of the final output, gain 32
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 0.5 us (the sleep state is the operating point), gain code 5, test
* mode off
ven   ens  0 pwl(0 0 0.5u 0 0.502u {vdd})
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

* sense input, 15 mV at 0.9 V common mode
vinp  inps 0 0.9075
vinn  inns 0 0.8925
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* final value window, 36 to 40 us after enable, 10 us after the slowest corner's
* 0.1% point (26 us at ss_cold in the CI run of b6a3b41). reapia.post fails
* the run if the output still moves by half the 0.1% band across the window, so
* a slower wake-up is not read against an unsettled final value.
* The marker is a B source, so its edges put no breakpoints into the solver.
bwin  win 0 v = (time >= 36.5u) && (time < 40.5u) ? 1 : 0

* figure judged at 0.1% or at the offset level, so ten times the default tolerance
* KLU is the sparse solver: the same figures, a third of the default solver's
* factor time
.options reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win
tran 2n 41u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
let en  = v(ens)
wrdata wake.txt vod vid en win
.endc
.end
