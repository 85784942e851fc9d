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

* enable at 2 us, code pins from the row, test mode off
ven   ens  0 pwl(0 0 2u 0 2.002u {vdd})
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
vinp  inps 0 pwl(0 {vicm + vside} 32u {vicm + vside} 32.01u {vicm - vside})
vinn  inns 0 pwl(0 {vicm - vside} 32u {vicm - vside} 32.01u {vicm + vside})
rinp  inps inp 1k
rinn  inns inn 1k

* tracking 2 pF sampler
clp   outp 0 2p
cln   outn 0 2p
xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* averaging windows, one a polarity, four whole periods each: 26 us after
* enable, then 10 us after the step (settled to 0.1% in about 9 us at tt)
vwin  win 0 pwl(0 0 27.999u 0 28u 1 31.999u 1 32u 0 41.999u 0 42u 1 45.999u 1 46u 0)

.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win code
tran 2n 46.5u 0 20n
let vod  = v(outp) - v(outn)
let vid  = v(inps) - v(inns)
let en   = v(ens)
wrdata gain.txt vod vid en win code
.endc
.end
