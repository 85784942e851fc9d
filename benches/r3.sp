REAPIA code change, then test entry, while enabled
* ---------------------------------------------------------------------------
* r3.sp  code change and test entry while enabled, tt
* ---------------------------------------------------------------------------
.include ../header_tt.spice
.include ../../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable at 2 us; code 5, code 4 from 42.3 us, test mode from 78.3 us
ven   ens  0 pwl(0 0 2u 0 2.002u {vdd})
ren   ens  en 1k
vg0   g0s  0 pwl(0 {vdd} 42.3u {vdd} 42.302u 0)
vg1   g1s  0 0
vg2   g2s  0 {vdd}
vtst  tsts 0 pwl(0 0 78.3u 0 78.302u {vdd})
vlsel lsls 0 pwl(0 0 78.3u 0 78.302u {vdd})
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

* one window for each state
vwin  win 0 pwl(0 0 33.999u 0 34u 1 41.999u 1 42u 0 69.999u 0 70u 1 77.999u 1 78u 0
+              105.999u 0 106u 1 113.999u 1 114u 0)

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win refs
tran 2n 115u 0 20n
let vod   = v(outp) - v(outn)
let vid   = v(inps) - v(inns)
let vtest = v(refs) / 64
let en    = v(ens)
wrdata r3.txt vod vid vtest en win
.endc
.end
