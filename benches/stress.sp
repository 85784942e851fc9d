REAPIA device voltages in capnet's switch cells, full scale at both polarities
* ---------------------------------------------------------------------------
* stress.sp  device voltages of capnet's switch cells over enable, reset and a
* few chop periods at full scale of each polarity (make stress)
* ---------------------------------------------------------------------------
* The gain bench's sources, shortened: enable at 0.5 us, the reset (about 9.5 us
* after enable), then about three periods at +full scale and three at -full
* scale. make stress sets code, vicm and the corner's header, and
* reapia.stress writes the save list and the waveform file in place of the two
* marked lines, from the netlist itself.
.include ../netlist/reapia.spice

.param code = 0
.param vicm = 0.9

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

* enable at 0.5 us (the sleep state is the operating point), code pins from the
* parameter, test mode off
ven   ens  0 pwl(0 0 0.5u 0 0.502u {vdd})
ren   ens  en 1k
vg0   g0s  0 {vdd * (code - 2 * floor(code / 2))}
vg1   g1s  0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg2   g2s  0 {vdd * floor(code / 4)}
vtst  tsts 0 0
vlsel lsls 0 0
rg0   g0s  g0 1k
rg1   g1s  g1 1k
rg2   g2s  g2 1k
rtst  tsts test 1k
rlsel lsls lsel 1k

* sense input, +full scale then -full scale at the input common mode vicm
.param tstep = 13u
.param tend = 16u
vinp  inps 0 pwl(0 {vicm + vside} {tstep} {vicm + vside} {tstep + 10n} {vicm - vside})
vinn  inns 0 pwl(0 {vicm - vside} {tstep} {vicm - vside} {tstep + 10n} {vicm + vside})
rinp  inps inp 1k
rinn  inns inn 1k

* tracking 2 pF sampler
clp   outp 0 2p
cln   outn 0 2p
xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* device voltages are read at a tight tolerance with a small step limit: trap
* integration rings at the chop edges at the default tolerance (tool notes)
.options klu reltol=1e-5
.tran 1n {tend} 0 5n

.control
set wr_singlescale
set wr_vecnames
* stress: save
run
* stress: write
.endc
.end
