REAPIA CH2 on resistance and the feedback path's time constant over the output swing
* ---------------------------------------------------------------------------
* ron.sp  CH2 on resistance and time constant, 0.55 to 1.25 V on the output
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

vdd   vdd  0 {vdd}
von   on   0 {vdd}
vonb  onb  0 0

* One feedback plate at one output level: CH2 on from the output a, the plate b
* with Cfb to the virtual ground (an ac ground) and the other CH2 off towards the
* other output (the common mode 0.9 V mirrors it), a 1 A ac current into the
* plate. The deck prints the plate's impedance at 10 MHz, where w tau is well
* under 0.1; reapia.post ron reads R and tau from it (Z = R / (1 + j w tau)).
.subckt bench_ch2_plate b on onb vdd vss lev=0.9
va    a    vss {lev}
vc    c    vss {1.8 - lev}
xon   a    b    on  onb vdd vss reapia_capnet_tgfb
xoff  c    b    vss vdd vdd vss reapia_capnet_tgfb
xcfb  vss  b    reapia_capnet_cu
iac   vss  b    dc 0 ac 1
.ends

x055 p055 on onb vdd 0 bench_ch2_plate lev=0.55
x060 p060 on onb vdd 0 bench_ch2_plate lev=0.60
x065 p065 on onb vdd 0 bench_ch2_plate lev=0.65
x070 p070 on onb vdd 0 bench_ch2_plate lev=0.70
x075 p075 on onb vdd 0 bench_ch2_plate lev=0.75
x080 p080 on onb vdd 0 bench_ch2_plate lev=0.80
x085 p085 on onb vdd 0 bench_ch2_plate lev=0.85
x090 p090 on onb vdd 0 bench_ch2_plate lev=0.90
x095 p095 on onb vdd 0 bench_ch2_plate lev=0.95
x100 p100 on onb vdd 0 bench_ch2_plate lev=1.00
x105 p105 on onb vdd 0 bench_ch2_plate lev=1.05
x110 p110 on onb vdd 0 bench_ch2_plate lev=1.10
x115 p115 on onb vdd 0 bench_ch2_plate lev=1.15
x120 p120 on onb vdd 0 bench_ch2_plate lev=1.20
x125 p125 on onb vdd 0 bench_ch2_plate lev=1.25

.control
ac lin 1 10meg 10meg
let f = 10e6
foreach k 055 060 065 070 075 080 085 090 095 100 105 110 115 120 125
  let zr$k = real(v(p$k))
  let zi$k = imag(v(p$k))
end
print f zr055 zr060 zr065 zr070 zr075 zr080 zr085 zr090 zr095 zr100 zr105 zr110 zr115 zr120 zr125 zi055 zi060 zi065 zi070 zi075 zi080 zi085 zi090 zi095 zi100 zi105 zi110 zi115 zi120 zi125 > ron.txt
.endc
.end
