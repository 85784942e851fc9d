REAPIA power-down current
* ---------------------------------------------------------------------------
* sleep.sp  supply and reference current with enable low
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice
.include ../netlist/reapia_seqpwr.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock keeps running in sleep
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* enable low, gain code 5, test mode off
ven   ens  0 0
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

* sense input at 0.9 V common mode
vinp  inps 0 0.9
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* the test-mode sequencer's supply header, on the same vdd and en
* The sleep figure is the product's: the amplifier and the sequencer's share,
* which in sleep is the header block's leakage. The sequencer's rail is held at
* 0 V by a 0 V source, the conservative stand-in for the powered-down domain
* (the largest voltage across the off header; the block's own discharge device
* holds the rail there too). The clamp outputs sit on nets of their own: the
* powered-down sequencer drives nothing, and the amplifier's pins keep the
* bench's drive above.
xseqpwr vdd 0 en vvdd ens sq0 sq1 sq2 sq3 sq4 reapia_seqpwr
vrail   vvdd 0 0

* averaging window
* The marker is a B source, so its edges put no breakpoints into the solver.
bwin  win 0 v = (time >= 4u) && (time < 12u) ? 1 : 0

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
save win vdd#branch vref#branch
tran 2n 13u 0 20n
let ivdd = -i(vdd)
let iref = -i(vref)
wrdata sleep.txt ivdd iref win
.endc
.end
