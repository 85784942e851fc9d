REAPIA sequencer supply header: sleep current, wake, delayed enable, droop
* ---------------------------------------------------------------------------
* seqpwr.sp  the sequencer's header block alone, with a stand-in domain
* ---------------------------------------------------------------------------
.include ../netlist/reapia_seqpwr.spice

* Two instances of the block, each on a supply of its own:
*   xsleep  en low throughout, its rail held at 0 V by a 0 V source: the
*           largest drain-source voltage across the off header, so the
*           largest off current (the block's own discharge device holds the
*           rail there in the product too)
*   xwake   en low, high at 2.2 us, low at 12.2 us, high again at 13.7 us,
*           on the stand-in domain below
* The figures (reapia.post seqpwr): the sleep instance's supply current over
* whole periods, the rail's rise to 90% of vdd after en, the margin from that
* to ens rising, ens falling after en, the clamps' hold after en falls, and the
* worst rail droop while clocked.

* supplies
vdd   vdd  0 {vdd}
vdds  vdds 0 {vdd}

* The block has no clock pin. The chop clock (1 MHz, rising at 0.5 us + k us
* as in the other benches) keeps running in sleep; it shows here only as the
* domain's charge at its rising edges (vpk below), drawn while ens is high,
* as the sequencer gates its clock by its en.

* enable pins through 1 kOhm
vens  ensrc 0 0
rens  ensrc en_s 1k
venw  enwsrc 0 pwl(0 0 2.2u 0 2.202u {vdd} 12.2u {vdd} 12.202u 0 13.7u 0 13.702u {vdd})
renw  enwsrc en_w 1k

* sleep instance: rail at 0 V, clamp outputs on nets of their own
xsleep vdds 0 en_s vvdd_s ens_s ds0 ds1 ds2 ds3 ds4 reapia_seqpwr
vrails vvdd_s 0 0

* wake instance
xwake  vdd 0 en_w vvdd_w ens_w dw0 dw1 dw2 dw3 dw4 reapia_seqpwr

* ---- stand-in for the sequencer's domain on vvdd_w ---------------------------
* Capacitance: the sum of the input pin capacitances of the routed netlist's
* 76 cells in the tt Liberty (sky130_fd_sc_hd__tt_025C_1v80), 0.41 pF; well and
* wiring capacitance are left out, which makes the droop larger, not smaller.
xcdom vvdd_w 0 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
* Switching charge: the flow's report_power at 1 MHz (finish stage, default
* activity) gives 1.31 uW dynamic (internal and switching) at the slow library
* (1.60 V) and 1.88 uW at the fast one (1.95 V), a switched capacitance
* P / (f vdd^2) of 0.51 and 0.49 pF. The stand-in draws 0.51 pF x vdd, the
* whole period's charge, in one 2 ns triangle after each rising clock edge
* (the report spreads it over both edges), while ens is high. A hand run of
* report_power on the routed database with the inputs' activity at 0.5 a
* cycle, not the default 0.1, gave a third more (2.48 uW at the fast library),
* within that factor of two; the counter's own activity was not simulated.
.param qsw = 0.51p
vpk   pk 0 pulse(0 1 0.502u 1n 1n 1p 1u)
bsw   vvdd_w 0 i = {qsw * vdd} * v(pk) / 1n * u(v(ens_w) - {vdd / 2})
* Leakage: the flow's 584.6 nA at ff_100C_1v95, at every corner, in
* proportion to the rail.
bleak vvdd_w 0 i = 584.6n * v(vvdd_w) / 1.95
* Outputs: each a high output of the domain, its rail through 1 kOhm, so the
* clamps meet the sequencer's drivers while the rail falls after en.
bdrv  dhigh 0 v = v(vvdd_w)
rdw0  dhigh dw0 1k
rdw1  dhigh dw1 1k
rdw2  dhigh dw2 1k
rdw3  dhigh dw3 1k
rdw4  dhigh dw4 1k

* windows: sleep current over 2 to 10 us (whole periods), droop over 5 to
* 12 us, after the rail and ens are up and before en falls
* The markers are B sources, so their edges put no breakpoints into the solver.
bws   wsleep 0 v = (time >= 2u) && (time < 10u) ? 1 : 0
bwd   wdroop 0 v = (time >= 5u) && (time < 12u) ? 1 : 0

* the droop is judged in mV on 1.6 to 2 V; rerun by hand at ff_hot with
* reltol 1e-5 and a 0.5 ns step limit, the droop moved by 0.4 mV and the ens
* margin by 1.3 ns
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save vdd en_w vvdd_w ens_w dw0 dw1 dw2 dw3 dw4 vdds#branch wsleep wdroop
tran 1n 18u 0 10n
let en     = v(en_w)
let vvdd   = v(vvdd_w)
let ens    = v(ens_w)
let d0     = v(dw0)
let d1     = v(dw1)
let d2     = v(dw2)
let d3     = v(dw3)
let d4     = v(dw4)
let isleep = -i(vdds)
wrdata seqpwr.txt vdd en vvdd ens d0 d1 d2 d3 d4 isleep wsleep wdroop
.endc
.end
