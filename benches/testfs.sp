REAPIA full-scale test input at gain 32
* ---------------------------------------------------------------------------
* testfs.sp  ladder's test input at gain 32, test mode held
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 0.5 us; test and lsel held high and code 5 by the tester's pins, in
* place of the sequencer, which reaches code 5 only after five 64-cycle codes
ven   ens  0 pwl(0 0 0.5u 0 0.502u {vdd})
ren   ens  en 1k
vg0   g0s  0 {vdd}
vg1   g1s  0 0
vg2   g2s  0 {vdd}
vtst  tsts 0 {vdd}
vlsel lsls 0 {vdd}
rg0   g0s  g0 1k
rg1   g1s  g1 1k
rg2   g2s  g2 1k
rtst  tsts test 1k
rlsel lsls lsel 1k

* sense inputs idle at 0.9 V
vinp  inps 0 0.9
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* averaging window, four whole periods, as the gain bench's at code 5: the reset
* ends about 9.5 us after enable at the slow corners and gain 32 settles to 0.1%
* in about 14.5 us with the 22.4 pF bank (12 us with 18.2 pF). The marker is a B
* source, so its edges put no breakpoints into the solver.
bwin  win 0 v = (time >= 24u) && (time < 28u) ? 1 : 0

* ten times the default tolerance: at 1e-3 the figure read 0.08 to 0.1 dB above
* its value at 1e-4 at ss_cold
* KLU is the sparse solver.
.options reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save outp outn refs vdd test lsel g0 g1 g2 xdut.vtp xdut.vtn win
tran 2n 28.5u 0 20n
let vod    = v(outp) - v(outn)
let vtest  = v(refs) / 64
let vstep  = v(xdut.vtp) - v(xdut.vtn)
let select = v(test) * v(lsel) / (v(vdd) * v(vdd))
let code0  = v(g0) / v(vdd)
let code1  = v(g1) / v(vdd)
let code2  = v(g2) / v(vdd)
wrdata testfs.txt vod vtest vstep win select code0 code1 code2
.endc
.end
