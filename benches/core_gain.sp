REAPIA core alone: open-loop differential dc gain with its cmfb
* ---------------------------------------------------------------------------
* core_gain.sp  open-loop differential dc gain, chop phase held
* ---------------------------------------------------------------------------
.include ../netlist/reapia_bias.spice
.include ../netlist/reapia_core.spice

* supplies, enable, reference common mode
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vvcm  vcm  0 0.9

* ch3 held straight: phi2 low, phi1 high
vph1  phi1 0 {vdd}
vph2  phi2 0 0

* bias block and core, 2 pF sampler load a side
xbias vdd 0 en ibo ibc bgood reapia_bias
xcore vdd 0 gp gn outp outn vcm phi1 phi2 ibo ibc en reapia_core
clp   outp 0 2p
cln   outn 0 2p

* unity-gain dc feedback through 1 GH, open above 10 uHz; the input
* reaches the gates through 1 F, so at 1 Hz the loop is open
lfp   outn gp 1e9
lfn   outp gn 1e9
cip   inp  gp 1
cin   inn  gn 1
vip   inp  0 dc 0 ac 0.5
vin   inn  0 dc 0 ac 0.5 180

* start the operating point near the working common mode
.nodeset v(outp)=0.9 v(outn)=0.9 v(gp)=0.9 v(gn)=0.9

.control
ac lin 1 1 1
let dc_gain_db = db(v(outp) - v(outn))
print dc_gain_db
.endc
.end
