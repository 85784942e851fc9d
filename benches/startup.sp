REAPIA bias start-up from an enable edge and from a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  bias start-up, enable edge and supply ramp
* ---------------------------------------------------------------------------
.include ../netlist/reapia.spice

* steady supply, enable at 2 us
vdd   vdd  0 {vdd}
ven   ens  0 pwl(0 0 2u 0 2.002u {vdd})
ren   ens  en 1k

* supply ramp from 1 us over 5 us, enable tied high
vramp vramp 0 pwl(0 0 1u 0 6u {vdd})
renr  vramp enr 1k

* bias into the core, enable case
xbe   vdd 0 en ibo_e ibc_e bg_e reapia_bias
vmie  ibo_ec ibo_e 0
vcme  vcm_e 0 0.9
vp1e  p1_e 0 {vdd}
xke   vdd 0 vcm_e vcm_e outp_e outn_e vcm_e p1_e 0 ibo_ec ibc_e en reapia_core
clpe  outp_e 0 16p
clne  outn_e 0 16p

* bias into the core, supply ramp case
xbr   vramp 0 enr ibo_r ibc_r bg_r reapia_bias
vmir  ibo_rc ibo_r 0
vcmr  vcm_r 0 0.9
xkr   vramp 0 vcm_r vcm_r outp_r outn_r vcm_r enr 0 ibo_rc ibc_r enr reapia_core
clpr  outp_r 0 16p
clnr  outn_r 0 16p

* whole amplifier on the ramped supply, enable high from the start
vref  refs 0 {vref}
rref  refs ref 10
vclk  clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clks clk 100
rg0   vramp g0 1k
rg1   g1 0 1k
rg2   vramp g2 1k
rtst  test 0 1k
rlsel lsel 0 1k
vinp  inps 0 0.9075
vinn  inns 0 0.8925
rinp  inps inp 1k
rinn  inns inn 1k
clp   outp 0 2p
cln   outn 0 2p
xdut  vramp 0 inp inn ref clk enr test lsel g0 g1 g2 outp outn reapia

* averaging window for the amplifier on the ramped supply, four whole periods
* after the bias-good release (at tt the output left zero at 21 us and was
* within 0.1% of its final average from 31 us with the sixteen-cycle reset and
* 14 pF of compensation; the eight-cycle reset moves both 8 us earlier, and the
* 18.2 pF bank slows the settling by a quarter, so the window started 11 us after;
* the 22.4 pF bank slows it by another fifth, so it starts 13 us after)
* The marker is a B source, so its edges put no breakpoints into the solver.
bwin  win 0 v = (time >= 36u) && (time < 40u) ? 1 : 0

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
save ens vramp vmie#branch vmir#branch outp outn inps inns win
tran 2n 40.5u 0 20n
let en         = v(ens)
let ibias_en   = i(vmie)
let ibias_ramp = i(vmir)
let vod        = v(outp) - v(outn)
let vid        = v(inps) - v(inns)
wrdata startup.txt en vramp ibias_en ibias_ramp vod vid win
.endc
.end
