vm tail device written as whole width with nf and as m fingers

* ---------------------------------------------------------------------------
* finger_bins.sp    tail current against the way its fingers are written
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* Gate and drain of a conducting tail unit in state 1 at tt (0.79 and
* 0.29 V), scaled with the supply
VDD    VDD   0     {vdd}
EG     G     0     VDD  0  0.44
EDW    DW    0     VDD  0  0.16
EDM    DM    0     VDD  0  0.16

* ---------------------------------------------------------------------------
* Tail unit, both ways
* ---------------------------------------------------------------------------

XWHOLE   DW  G  0  0  sky130_fd_pr__nfet_01v8  w=40.5  l=0.5  nf=27  ad=6.09   as=6.09   pd=50.12  ps=50.12
XFINGER  DM  G  0  0  sky130_fd_pr__nfet_01v8  w=1.5   l=0.5  m=27   ad=0.2256 as=0.2256 pd=1.856  ps=1.856

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
op
let whole  = -i(edw)
let finger = -i(edm)
let shift  = 1000 * (@m.xwhole.msky130_fd_pr__nfet_01v8[vth] - @m.xfinger.msky130_fd_pr__nfet_01v8[vth])

let id_whole_ua               = 1e6 * whole
let id_fingers_ua             = 1e6 * finger
let whole_over_fingers        = whole / finger
let vth_whole_less_fingers_mv = floor(1000 * shift + 0.5) / 1000
echo "id_whole_ua = $&id_whole_ua"
echo "id_fingers_ua = $&id_fingers_ua"
echo "whole_over_fingers = $&whole_over_fingers"
echo "vth_whole_less_fingers_mv = $&vth_whole_less_fingers_mv"
rusage time
.endc
.end
