REAPIA gain error with a 2 pF sampler reset to vcm every cycle
* ---------------------------------------------------------------------------
* sampler.sp  gain cost of a resetting sampler, tt
* ---------------------------------------------------------------------------
.include ../header_tt.spice
.include ../../netlist/reapia.spice

* gain code, set by make sampler
.param code = 5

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

* sense input, +full scale then -full scale at 0.9 V common mode
vinp  inps 0 pwl(0 {0.9 + vside} 34u {0.9 + vside} 34.01u {0.9 - vside})
vinn  inns 0 pwl(0 {0.9 - vside} 34u {0.9 - vside} 34.01u {0.9 + vside})
rinp  inps inp 1k
rinn  inns inn 1k

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* 2 pF sampler, tracks 26 ns, then reset to vcm
vcms  vcms 0 0.9
vtrk  trk  0 pulse({vdd} 0 0.7u 2n 2n 26n 1u)
vrst  rsts 0 pulse(0 {vdd} 0.705u 2n 2n 16n 1u)
vtrkb trkb 0 pulse(0 {vdd} 0.7u 2n 2n 26n 1u)
vrstb rstb 0 pulse({vdd} 0 0.705u 2n 2n 16n 1u)
xtnp  outp trk  smpp 0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpp  outp trkb smpp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtnn  outn trk  smpn 0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtpn  outn trkb smpn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnp  smpp  rsts vcms 0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpp  smpp  rstb vcms vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnn  smpn  rsts vcms 0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpn  smpn  rstb vcms vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
csp   smpp 0 2p
csn   smpn 0 2p

* averaging windows, one a polarity
vwin  win 0 pwl(0 0 29.999u 0 30u 1 33.999u 1 34u 0 45.999u 0 46u 1 49.999u 1 50u 0)

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
.control
set wr_singlescale
set wr_vecnames
save outp outn inps inns ens win code
tran 2n 51u 0 20n
let vod  = v(outp) - v(outn)
let vid  = v(inps) - v(inns)
let en   = v(ens)
wrdata sampler.txt vod vid en win code
.endc
.end
