REAPIA common-mode loop phase margin and common-mode error
* ---------------------------------------------------------------------------
* cmpm.sp  common-mode loop margin, output common mode at full scale
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* supplies and reference
vdd   vdd  0 {vdd}
vref  refs 0 {vref}
rref  refs ref 10
ven   en   0 {vdd}
venb  enb  0 0

* chop phase held in phi1
vp1   p1  0 {vdd}
vp2   p2  0 0
vp1b  p1b 0 0
vp2b  p2b 0 {vdd}

* bias, ladder and the core's two halves with the break between them
xbias vdd 0 en ibo ibc bgood reapia_bias
xlad  vdd 0 ref en vtp vtn vcm reapia_ladder
xota  vdd 0 vgp vgn outp outn p1 p2 p1b p2b ibo cmx en enb reapia_ota
xcmfb vdd 0 outp outn vcm ibc cmy en enb reapia_cmfb

* common-mode injection: series source, loaded side first, and a shunt current
vinj  cmx cmy dc 0 ac {vac}
iinj  0 cmx dc 0 ac {iac}
.param vac = 1
.param iac = 0

* unity differential feedback for the full-scale points
vdm   dm  0 0
edmp  dmp vcm dm 0 0.5
edmn  dmn vcm dm 0 -0.5
rinp  dmp  vgp 100meg
rinn  dmn  vgn 100meg
rfbp  outn vgp 100meg
rfbn  outp vgn 100meg

* loads: compensation banks, sampler, feedback caps
xcbp  outp 0 reapia_capnet_cbank
xcbn  outn 0 reapia_capnet_cbank
clp   outp 0 2p
cln   outn 0 2p
cfp   outp vgn 40f
cfn   outn vgp 40f

.control
set wr_singlescale
set wr_vecnames

* voltage injection, then current injection
ac dec 40 100 1g
let vx1_re = real(v(cmx))
let vx1_im = imag(v(cmx))
let ix1_re = real(i(vinj))
let ix1_im = imag(i(vinj))
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 100 1g
let vx2_re = real(v(cmx))
let vx2_im = imag(v(cmx))
let ix2_re = real(i(vinj))
let ix2_im = imag(i(vinj))
let vx1_re = ac1.vx1_re
let vx1_im = ac1.vx1_im
let ix1_re = ac1.ix1_re
let ix1_im = ac1.ix1_im
wrdata cmpm_loop.txt vx1_re vx1_im ix1_re ix1_im vx2_re vx2_im ix2_re ix2_im

* output common mode at -0.65 and +0.65 V differential
dc vdm -0.65 0.65 1.3
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
let vcmref = v(vcm)
wrdata cmpm_dc.txt vod voc vcmref
.endc
.end
