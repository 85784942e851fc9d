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

* sense input, +15 mV then -15 mV at 0.9 V common mode
vinp  inps 0 pwl(0 0.9075 72u 0.9075 72.01u 0.8925)
vinn  inns 0 pwl(0 0.8925 72u 0.8925 72.01u 0.9075)
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* averaging windows: 60 us after enable, then after the input step
vwin  win 0 pwl(0 0 63.999u 0 64u 1 71.999u 1 72u 0 87.999u 0 88u 1 95.999u 1 96u 0)

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win vdd#branch
tran 2n 97u 0 20n
let vod   = v(outp) - v(outn)
let vid   = v(inps) - v(inns)
let ivdd  = -i(vdd)
let en    = v(ens)
let voutp = v(outp)
let voutn = v(outn)
wrdata slot.txt vod vid ivdd en win voutp voutn
.endc
.end
