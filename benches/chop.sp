REAPIA residual offset and chop ripple at gain 32
* ---------------------------------------------------------------------------
* chop.sp  offset with zero input, ripple at zero and 15 mV in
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

* sense input, zero then 15 mV at 0.9 V common mode
vinp  inps 0 pwl(0 0.9 31u 0.9 31.01u 0.9075)
vinn  inns 0 pwl(0 0.9 31u 0.9 31.01u 0.8925)
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* offset window at zero input, three whole periods from 28 us (two mismatch
* samples read within 0.6 uV of the average from 30 us), ripple window at
* 15 mV from 8 us after the step (within 0.3 mV of the ripple 12 us after)
vwin  win 0 pwl(0 0 27.999u 0 28u 1 30.999u 1 31u 0 38.999u 0 39u 1 40.999u 1 41u 0)

* The offset is judged at the offset level. The default tolerance (reltol 1e-3)
* stands because a rerun at 1e-4 moves the offset by less than a tenth of its
* limit (make tol reruns it; its figures are in the README), and only with the
* 10 ns step limit: at 20 ns one mismatch sample read -17.4 uV against 7.1 uV.

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win
tran 2n 41.5u 0 10n
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
let en  = v(ens)
wrdata chop.txt vod vid en win
.endc
.end
