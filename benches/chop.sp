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

* enable at 0.5 us (the sleep state is the operating point), gain code 5,
* test mode off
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

* sense input, zero then 15 mV at 0.9 V common mode
vinp  inps 0 pwl(0 0.9 25.5u 0.9 25.51u 0.9075)
vinn  inns 0 pwl(0 0.9 25.5u 0.9 25.51u 0.8925)
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* offset window at zero input, three whole periods from 22 us: the reset ends
* 9.5 us at tt, and the OTA's own offset then decays with the loop's time
* constant, 2.05 us with the 22.4 pF bank (a mismatch sample of the 14 pF circuit
* at 1.4 us and 1e-4: -149, -79, -42, -21, -10 uV in the first five periods). A
* sample with 40 mV of ripple would start near a quarter of it over the gain,
* 310 uV, so the window starts 12.5 us (6 time constants) after the reset, where
* that is below 1 uV. The input step 0.5 us after the window, as the window's
* edge is read between two time points; ripple window at 15 mV from 12 us (5.9
* time constants) after the step. With 1 mV in series with one input gate and
* no mismatch at tt (schematic core), the 22.4 pF circuit read 4.68 uV and
* 16.48 mV in the windows that served the 18.2 pF bank (20 us, and 10 us after
* the step), and 4.32 uV and 15.46 mV in these; the 18.2 pF circuit read 4.35 uV
* in its own. The marker is a B source: a pwl
* marker puts solver breakpoints at the window's edges, and at the default
* tolerance such a breakpoint alone moved one sample's offset from 63.2 to
* 57.8 uV (design failures, chop offset off by 46 uV).
bwin  win 0 v = ((time >= 22u) && (time < 25u)) || ((time >= 37.5u) && (time < 39.5u)) ? 1 : 0

* The offset is judged at the offset level, so ten times the default tolerance:
* at reltol 1e-3 one mismatch sample's period averages climbed from 36 to 63 uV
* over 10 us after the reset, where 1e-4 holds them at 11.5 uV from the first
* period. make tol reruns the deck at 1e-5. At 1e-4 the 20 ns step limit reads
* that sample at 11.43 uV against 11.50 uV at 10 ns, in four fifths of the time.
* 3e-4 took two thirds of the time but moved three of 19 mismatch samples by 5.6
* to 7.8 uV from 1e-4 (design failures, chop deck at 3e-4).
* KLU is the sparse solver: the same figures, a third of the default solver's
* factor time.
.options reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win
tran 2n 40u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
let en  = v(ens)
wrdata chop.txt vod vid en win
.endc
.end
