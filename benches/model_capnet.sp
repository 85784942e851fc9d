REAPIA model: the capnet's chop edges, its ports held
* ---------------------------------------------------------------------------
* model_capnet.sp  charge at vg and CH2's recharge of the outputs, one period
* ---------------------------------------------------------------------------
* A template of python3 -m model.bench, which fills the fields between at
* signs. The capnet runs from enable as in the amplifier, gain code 5, the
* input through 1 kOhm a side that the drawn caps balance against full scale
* (vin = 0.6 V Cfb / Cin, so the vg nodes take no net charge from a phase and
* only the edges' steps remain), its output ports held at full scale
* about the amplifier's output common mode, and its vg nodes floating after the
* reset as in the amplifier, each loaded by the core's input capacitance (the
* block deck's). So the vg step of each chop edge is read as it comes (the
* feedback plate moves while CH1's plate still floats, so the step is larger
* than its charge over the vg nodes' total capacitance), and the charge that CH2
* draws from the outputs as it moves Cfb and its plate from one output to the
* other is read at the held ports. Bias-good comes from a source (the bias block's own start is
* model_bias.sp); phi1 and phi2 carry the core's input capacitance. The clock
* is the model's gain deck's: a 25 MHz burst in the 1 MHz high phases through
* the reset count, then 1 MHz from the reset's end (done).
.include @HEADER@
.include @NETLIST@

.param vfs = 0.6
.param vin = @VIN@
.param voc = @VOC@

* supplies, reference, enable at 0.1 us from sleep, bias-good at 0.125 us (in a
* low phase of the burst, so that the reset's count fits in the first high phase)
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10
ven   ens  0 pwl(0 0 0.1u 0 0.102u {vdd})
ren   ens  en 1k
vbg   bgood 0 pwl(0 0 0.125u 0 0.127u {vdd})

* clock as in the model's gain deck
vcks  cks  0 pulse(0 {vdd} 0.1u 2n 2n 498n 1u)
vckf  ckf  0 pwl(@BURST@)
bclk  clks 0 v = v(xcap.done) > {vdd / 2} ? v(cks) : (time < @TBURST@ ? v(ckf) : v(cks))
rclk  clks clk 100

* gain code 5, test mode off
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

* the balanced input, 0.9 V common mode, 1 kOhm a side
vinp  inps 0 {0.9 + vin / 2}
vinn  inns 0 {0.9 - vin / 2}
rinp  inps inp 1k
rinn  inns inn 1k

* ladder for vcm
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder

* capnet, vg floating with the core's input capacitance, outputs at full scale.
* The output sources reach the ports through 100 Ohm: an ideal source straight
* on the 18 pF bank rings under the trapezoidal rule (100 Ohm with the bank is
* 1.8 ns). The charge out of the output ports (each side's difference, qo) is
* integrated onto 1 pF by the solver's own rule, so breakpoints add no error;
* its 1e15 Ohm dc path leaks 0.3 pA at the reset's 0.3 nC.
xcap  vdd 0 inp inn vtp vtn vcm clk en test lsel g0 g1 g2 cgp cgn cop con phi1 phi2 bgood reapia_capnet
clgp  cgp  vcm @CP@
clgn  cgn  vcm @CP@
vcop  cops 0 {voc + vfs / 2}
vcon  cons 0 {voc - vfs / 2}
rcop  cops cop 100
rcon  cons con 100
fqo1  0 qo vcop 1
fqo2  qo 0 vcon 1
cqo   qo 0 1p
rqo   qo 0 1e15
cph1  phi1 0 @CPHI@
cph2  phi2 0 @CPHI@

* the model's gain deck's solver settings: reltol 1e-3 to the reset's end, 1e-4
* from there
.options klu reltol=1e-3 trtol=20
.tran 0.5n 20u 0 20n

* to the reset's end; then the first 1 MHz falling edge after it (t_p0); the
* period read runs from t_p0 + 0.25 us, so it holds the rising edge at t_p0 +
* 0.5 us and the falling edge at t_p0 + 1 us, each after a whole half period
.control
set wr_singlescale
set wr_vecnames
save cgp cgn qo phi1 phi2 clk xcap.done xcap.vgr xcap.xp xcap.xn xcap.fp xcap.fn
stop when v(xcap.done) > @HALFVDD@
run
let t_done = time[length(time) - 1]
let t_p0 = 0.6u + ceil((t_done - 0.6u) / 1u) * 1u
let t_stop = t_p0 + 1.27u
option reltol=1e-4
delete all
stop when time > $&t_stop
resume
echo "t_done = $&t_done"
echo "t_p0 = $&t_p0"
let vd   = v(cgp) - v(cgn)
let qout = v(qo) * 1p
let done = v(xcap.done)
let vgr  = v(xcap.vgr)
let xd   = v(xcap.xp) - v(xcap.xn)
let fd   = v(xcap.fp) - v(xcap.fn)
wrdata capnet.txt vd qout v(phi1) v(phi2) v(clk) done vgr xd fd
.endc
.end
