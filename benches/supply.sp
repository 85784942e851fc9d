REAPIA active supply current at gain 32
* ---------------------------------------------------------------------------
* supply.sp  supply current while enabled and chopping
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 2 us, gain code 5, test mode off
ven   ens  0 pwl(0 0 2u 0 2.002u {vdd})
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

* chopping window after the reset
* The marker is a B source, so its edges put no breakpoints into the solver.
bwin  win 0 v = (time >= 16u) && (time < 24u) ? 1 : 0

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
* KLU is the sparse solver: the same figures, a third of the default solver's
* factor time
.options klu

.control
set wr_singlescale
set wr_vecnames
save ens win vdd#branch vref#branch
tran 2n 25u 0 20n
let ivdd = -i(vdd)
let iref = -i(vref)
let en   = v(ens)
wrdata supply.txt ivdd iref en win
.endc
.end
