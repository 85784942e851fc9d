REAPIA model: block measurements of the core, the unit caps and the capnet's parasitics
* ---------------------------------------------------------------------------
* model_blocks.sp  operating point, dc sweep, ac and noise of the blocks
* ---------------------------------------------------------------------------
* A template of python3 -m model.bench, which fills the fields between at signs: the
* header and netlist that signoff supplies, and the lines it generates from
* that netlist (one cap of each drawn size, the devices that touch vg).
* No KLU here: it breaks .noise.
.include @HEADER@
.include @NETLIST@

* supplies, reference, the ladder for vcm
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10
ven   en   0 {vdd}
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder

* the bias block feeds the core through 0 V sources that read its currents
xbias vdd 0 en bo bc bgood reapia_bias
vibo  ibo bo 0
vibc  ibc bc 0

* the core with CH3 held by phi1 and phi2 (phase a: phi1 high); both OTA inputs
* about vcm, the difference from vdx
vph1  phi1 0 {vdd}
vph2  phi2 0 0
vdx   dx   0 dc 0 ac 1
ekp   gp vcm dx 0 0.5
ekn   gn vcm dx 0 -0.5
xcore vdd 0 gp gn op on vcm phi1 phi2 ibo ibc en reapia_core

* outputs: their difference held by vo, their common mode left to the cmfb as in
* the amplifier; ro is a short, except for .noise, where it becomes 10 MOhm (its
* own noise then reads 0.1 nV/rtHz at the input)
vo    op oq dc 0 ac 0
ro    oq on 1m

* one MIM cap of each drawn size in the netlist, each on its own ac source
@MIMS@

* the capnet's devices (other than the MIM caps) that touch vg, as they are
* drawn, each held off (nfet gate at vss, pfet gate at vdd), their other
* terminals at the input common mode, their bodies at their rails; vg on its
* own ac source
vpvg  pvg   0 dc 0.9 ac 1
vppl  pplate 0 0.9
@PARASITICS@

* CH1's pin switch and each unit select held on, with the main nfet of each
* cell as drawn and its gate a boot charge of 0.8 vdd above terminal a, as the
* small-signal benches hold them (a held cell's boot cap floats at dc): their on
* resistance at 0.9 V for the noise
@SWITCHES@

.control
set wr_singlescale
set wr_vecnames
op
echo "ibo = $&i(vibo)"
echo "ibc = $&i(vibc)"
echo "vcm = $&v(vcm)"
echo "voc = $&v(op)"
echo "vibo = $&v(ibo)"
echo "vibc = $&v(ibc)"
@DEVICES@
* phase a (CH3 straight), then phase b (crossed): the differential output
* current at zero input and three output levels (the open-loop gain), the
* transconductance and the input current, the output admittance
dc vo -0.6 0.6 0.6
let id = 2 * i(vo)
wrdata dc_a.txt id
ac dec 10 1k 100meg
let gm_re = real(2 * i(vo))
let gm_im = imag(2 * i(vo))
let cpin_re = real(-2 * i(ekp))
let cpin_im = imag(-2 * i(ekp))
wrdata ac_a.txt gm_re gm_im cpin_re cpin_im
alter vdx ac = 0
alter vo ac = 1
ac dec 10 1k 100meg
let yout_re = real(-i(vo))
let yout_im = imag(-i(vo))
wrdata out_a.txt yout_re yout_im
alter vdx ac = 1
alter vo ac = 0
alter vph1 dc = 0
alter vph2 dc = @VDD@
dc vo -0.6 0.6 0.6
let id = 2 * i(vo)
wrdata dc_b.txt id
ac dec 10 1k 100meg
let gm_re = real(2 * i(vo))
let gm_im = imag(2 * i(vo))
let cpin_re = real(-2 * i(ekp))
let cpin_im = imag(-2 * i(ekp))
wrdata ac_b.txt gm_re gm_im cpin_re cpin_im
alter vdx ac = 0
alter vo ac = 1
ac dec 10 1k 100meg
let yout_re = real(-i(vo))
let yout_im = imag(-i(vo))
wrdata out_b.txt yout_re yout_im
alter vdx ac = 1
alter vo ac = 0
alter vph1 dc = @VDD@
alter vph2 dc = 0
* unit caps, vg parasitics, switches, and the core's phi1 input
alter vph1 ac = 1
ac lin 1 100k 100k
@MEASURES@
* OTA noise in phase a, input-referred to vd
alter ro resistance = 10meg
noise v(op, on) vdx dec 10 1k 10meg
setplot previous
let vn = inoise_spectrum
wrdata noise.txt vn
.endc
.end
