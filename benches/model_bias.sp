REAPIA model: the bias block's start from enable
* ---------------------------------------------------------------------------
* model_bias.sp  bias current and bias-good after enable
* ---------------------------------------------------------------------------
* A template of python3 -m model.bench, which fills the fields between at
* signs. The bias block alone, enabled at 0.1 us from sleep, its two outputs
* held at the voltages that the core's diodes give them (the block deck's
* operating point), so the currents it delivers are read at those sources.
.include @HEADER@
.include @NETLIST@

vdd   vdd  0 {vdd}
ven   ens  0 pwl(0 0 0.1u 0 0.102u {vdd})
ren   ens  en 1k
xbias vdd 0 en bo bc bgood reapia_bias
vbo   bo   0 @VIBO@
vbc   bc   0 @VIBC@

.options reltol=1e-4
.tran 2n 12u 0 20n

.control
set wr_singlescale
set wr_vecnames
save bo bc bgood ens i(vbo) i(vbc)
run
let ibias = -i(vbo)
let ibiasc = -i(vbc)
let en = v(ens)
wrdata bias.txt ibias ibiasc bgood en
.endc
.end
