REAPIA measurement slot at gain 32
* ---------------------------------------------------------------------------
* slot.sp  sleep, wake and one measurement slot at gain 32
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 4 us, gain code 5, test mode off
ven   ens  0 pwl(0 0 4u 0 4.002u {vdd})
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

* sense input, +15 mV then -15 mV at the input common mode vicm (a row may
* set it at either end of the input common-mode range)
.param vicm = 0.9
vinp  inps 0 pwl(0 {vicm + 0.0075} 68.5u {vicm + 0.0075} 68.51u {vicm - 0.0075})
vinn  inns 0 pwl(0 {vicm - 0.0075} 68.5u {vicm - 0.0075} 68.51u {vicm + 0.0075})
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* averaging windows: 60 us after enable, then 13.5 us after the input step
* (four whole periods each; the step settled to 0.1% in about 9 us at tt with the
* 18.2 pF bank, and the 22.4 pF bank slows the settling by a fifth); the
* step comes 0.5 us after the first window, as its edge is read between time
* points
* The marker is a B source, so its edges put no breakpoints into the solver.
bwin  win 0 v = ((time >= 64u) && (time < 68u)) || ((time >= 82u) && (time < 86u)) ? 1 : 0

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
* The default tolerance: the slot's gain error is judged at 0.3 dB. Its wake-up
* time is not read here but by the wake bench at 1e-4: at 1e-3 the slot at ss,
* 1.62 V, -40 C with res and cap low read period averages wandering by 0.5%,
* where 1e-4 read them within 0.05% from 32 us. KLU is the sparse solver: the
* same figures, a third of the default solver's factor time.
.options klu

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win vdd#branch
tran 2n 86.5u 0 20n
let vod   = v(outp) - v(outn)
let vid   = v(inps) - v(inns)
let ivdd  = -i(vdd)
let en    = v(ens)
let voutp = v(outp)
let voutn = v(outn)
wrdata slot.txt vod vid ivdd en win voutp voutn
.endc
.end
