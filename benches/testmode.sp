REAPIA test mode: entry and codes 0 and 1 through the co-simulated sequencer
* ---------------------------------------------------------------------------
* testmode.sp  test-mode entry and first two codes, sequencer in d_cosim
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice
.include ../netlist/reapia_seqpwr.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10

* chop clock, 1 MHz with 2 ns edges
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100

* tester pins: enable at 0.5 us, test at 11.3 us, after the first reset has
* ended at every corner, so the entry finds vg floating; gin at code 6. The
* sequencer's delayed enable is up about 0.5 us after en, long before test.
ven   ens   0 pwl(0 0 0.5u 0 0.502u {vdd})
ren   ens   en    1k
vtst  tsts  0 pwl(0 0 11.3u 0 11.302u {vdd})
rtst  tsts  test  1k
vgin0 gin0s 0 0
vgin1 gin1s 0 {vdd}
vgin2 gin2s 0 {vdd}
rgin0 gin0s gin0  1k
rgin1 gin1s gin1  1k
rgin2 gin2s gin2  1k

* sense inputs idle at 0.9 V
vinp  inps 0 0.9
vinn  inns 0 0.9
rinp  inps inp 1k
rinn  inns inn 1k

* the sequencer's supply header: the rail vvdd, the delayed enable seqen to the
* sequencer's en, and the clamps on its five outputs, which are the amplifier's
* pins g0 to g2 and lsel and the tester's strobe
xseqpwr vdd 0 en vvdd seqen g0 g1 g2 lsel strobe reapia_seqpwr

* sequencer, Verilator library from make testmode-lib
* The vectors are testmode_seq's pins[5:0] = {gin, test, en, clk} and
* drive[4:0] = {strobe, lsel, gout}, most significant bit first. Its en is the
* header block's delayed enable, seqen.
asense [gin2 gin1 gin0 test seqen clk] [dgin2 dgin1 dgin0 dtest den dclk] sense
aseq   [dgin2 dgin1 dgin0 dtest den dclk] [dstrobe dlsel dg2 dg1 dg0] sequencer
adrive [dstrobe dlsel dg2 dg1 dg0] [strobed lseld g2d g1d g0d] drive
.model sense     adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)
.model sequencer d_cosim(simulation="$ROOT/build/testmode/testmode_seq.so" delay=0.5n)
.model drive     dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2n t_fall=2n)
* The co-simulated sequencer knows no supply: each output is scaled by the
* rail, as its cells' output stages run from vvdd, and reaches its pin, where
* the block's clamp sits, through 1 kOhm.
bg0   g0r     0 v = v(g0d) * v(vvdd) / {vdd}
bg1   g1r     0 v = v(g1d) * v(vvdd) / {vdd}
bg2   g2r     0 v = v(g2d) * v(vvdd) / {vdd}
blsel lselr   0 v = v(lseld) * v(vvdd) / {vdd}
bstb  stbr    0 v = v(strobed) * v(vvdd) / {vdd}
rg0   g0r     g0     1k
rg1   g1r     g1     1k
rg2   g2r     g2     1k
rlsel lselr   lsel   1k
rstb  stbr    strobe 1k
cstb  strobe  0      2p

* stand-in for the sequencer's domain on vvdd, as in the seqpwr bench: its
* cells' input pin capacitance, 0.41 pF. Its switching charge is left out here
* (four more solver breakpoints a period): the seqpwr bench judges the rail's
* droop, which would only lower the pins' high level by a few percent.
xcdom vvdd 0 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2

* sampling load
clp   outp 0 2p
cln   outn 0 2p

xdut  vdd 0 inp inn ref clk en test lsel g0 g1 g2 outp outn reapia

* ladder mismatch check
* A bench-only string of the ladder's units from the reference source, its
* step's unit longer by a trial length near the unit's 3-sigma resistance. The
* post scales the step's error from the trial to the 3-sigma of the kit's body
* and head matching, which the deck passes on with the unit's size.
.param unit_length  = 22
.param trial_length = 0.17
.csparam unit_width   = 2.85
.csparam unit_length  = {unit_length}
.csparam trial_length = {trial_length}
* The kit's res_high_po model makes each body 0.247 um longer than drawn.
.csparam body_extra   = 0.247
.csparam body_match   = {sw_mm_sky130_fd_pr__res_high_po}
.csparam head_match   = {sw_mm_sky130_fd_pr__res_generic_po_head}
xls64  refs  ls63  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls63  ls63  ls62  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls62  ls62  ls61  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls61  ls61  ls60  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls60  ls60  ls59  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls59  ls59  ls58  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls58  ls58  ls57  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls57  ls57  ls56  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls56  ls56  ls55  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls55  ls55  ls54  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls54  ls54  ls53  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls53  ls53  ls52  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls52  ls52  ls51  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls51  ls51  ls50  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls50  ls50  ls49  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls49  ls49  ls48  0 sky130_fd_pr__res_high_po_2p85 l={unit_length + trial_length}  ; step's unit, longer by the trial
xls48  ls48  ls47  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls47  ls47  ls46  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls46  ls46  ls45  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls45  ls45  ls44  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls44  ls44  ls43  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls43  ls43  ls42  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls42  ls42  ls41  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls41  ls41  ls40  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls40  ls40  ls39  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls39  ls39  ls38  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls38  ls38  ls37  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls37  ls37  ls36  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls36  ls36  ls35  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls35  ls35  ls34  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls34  ls34  ls33  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls33  ls33  ls32  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls32  ls32  ls31  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls31  ls31  ls30  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls30  ls30  ls29  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls29  ls29  ls28  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls28  ls28  ls27  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls27  ls27  ls26  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls26  ls26  ls25  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls25  ls25  ls24  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls24  ls24  ls23  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls23  ls23  ls22  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls22  ls22  ls21  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls21  ls21  ls20  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls20  ls20  ls19  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls19  ls19  ls18  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls18  ls18  ls17  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls17  ls17  ls16  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls16  ls16  ls15  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls15  ls15  ls14  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls14  ls14  ls13  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls13  ls13  ls12  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls12  ls12  ls11  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls11  ls11  ls10  0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls10  ls10  ls9   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls9   ls9   ls8   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls8   ls8   ls7   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls7   ls7   ls6   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls6   ls6   ls5   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls5   ls5   ls4   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls4   ls4   ls3   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls3   ls3   ls2   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls2   ls2   ls1   0 sky130_fd_pr__res_high_po_2p85 l={unit_length}
xls1   ls1   0     0 sky130_fd_pr__res_high_po_2p85 l={unit_length}

* Default tolerance with trapezoidal integration: after each chop edge the switch
* drives and pins ring between successive time points, and a floating boot-cell
* node can hold a false charge for a half period (design review D3). The figure
* here is an average judged well above that; no device voltage or charge is read
* from this deck (make stress reads them at reltol 1e-5 with a 5 ns step limit).
* The strobe of code 1 falls at 140.5 us at every corner (release on the
* sequencer's second clock edge after test, at 12.5 us, then 2 x 64 cycles).
* KLU is the sparse solver.
.options klu

.control
* ngspice lowers trtol to 1 for the whole circuit when it holds XSPICE devices,
* which doubles the run time; xtrtol keeps the default of the other benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save outp outn refs vdd strobe lsel g0 g1 g2 xdut.vtp xdut.vtn ls49 ls48 ls47 xdut.xcapnet.vgr
tran 2n 140.7u 0 20n
let vod    = v(outp) - v(outn)
let vtest  = v(refs) / 64
let vstep  = v(xdut.vtp) - v(xdut.vtn)
let pulse  = v(strobe) / v(vdd)
let select = v(lsel) / v(vdd)
let code0  = v(g0) / v(vdd)
let code1  = v(g1) / v(vdd)
let code2  = v(g2) / v(vdd)
let reset  = v(xdut.xcapnet.vgr) / v(vdd)
wrdata testmode.txt vod vtest vstep pulse select code0 code1 code2 reset
let string_total     = v(refs)[0]
let string_step      = v(ls49)[0] - v(ls48)[0]
let string_neighbour = v(ls48)[0] - v(ls47)[0]
print string_total string_step string_neighbour unit_width unit_length trial_length body_extra body_match head_match > testmode_ladder.txt
.endc
.end
