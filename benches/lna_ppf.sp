hoyvec_lna and hoyvec_ppf loaded gain and match

* ---------------------------------------------------------------------------
* lna_ppf.sp    LNA into polyphase filter and VGA gates
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

VDD   VDD   0     {vdd}

* bias, with next-stage diodes on the unused references
XBIAS VDD   0     IB_LNA  IB_VM  IB_OUT  VCM_VM  VCM_OUT  hoyvec_bias
XDVM  IB_VM   IB_VM   0  0  sky130_fd_pr__nfet_01v8  w=28   l=0.5  nf=20 ad=4.06  as=4.466 pd=33.8  ps=37.18
XDOUT IB_OUT  IB_OUT  0  0  sky130_fd_pr__nfet_01v8  w=2.7  l=0.3  nf=1  ad=0.783 as=0.783 pd=6.58  ps=6.58

* ---------------------------------------------------------------------------
* Source, 100 ohm differential
* ---------------------------------------------------------------------------

Vs    emf   0     dc 0  ac 1
ESP   SRCP  0     emf   0  0.5
ESN   SRCN  0     emf   0  -0.5
RSP   SRCP  RFIN_P  50  noisy=0
RSN   SRCN  RFIN_N  50  noisy=0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

XLNA  VDD   0     RFIN_P  RFIN_N  OUTP  OUTN  IB_LNA  hoyvec_lna
XPPF  0     OUTP  OUTN  IP  IN  QP  QN  VCM_VM  hoyvec_ppf

* VGA gates as in state 0, I at code 15 (80 fF) and Q at code 0 (25 fF)
XLIP  IP    0     sky130_fd_pr__cap_mim_m3_1  w=6.18  l=6.18
XLIN  IN    0     sky130_fd_pr__cap_mim_m3_1  w=6.18  l=6.18
XLQP  QP    0     sky130_fd_pr__cap_mim_m3_1  w=3.39  l=3.39
XLQN  QN    0     sky130_fd_pr__cap_mim_m3_1  w=3.39  l=3.39

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
op
let supply_ma = -i(VDD)*1000
echo "supply_with_bias_ma = $&supply_ma"

ac lin 9 2.40e9 2.48e9
let vs_half   = 0.5
let gain_i    = db((v(IP) - v(IN)) / vs_half)
let gain_q    = db((v(QP) - v(QN)) / vs_half)
let gain_lna  = db((v(OUTP) - v(OUTN)) / vs_half)
let zin       = (v(RFIN_P) - v(RFIN_N)) / ((v(SRCP) - v(RFIN_P)) / 50)
let s11       = db((zin - 100) / (zin + 100))
let gate_gain = vecmin(gain_i)
if vecmin(gain_q) < gate_gain
  let gate_gain = vecmin(gain_q)
end
let s11_worst = vecmax(s11)
let lna_gain  = vecmin(gain_lna)
echo "lna_gain_db = $&lna_gain"
echo "gate_gain_db = $&gate_gain"
echo "s11_db = $&s11_worst"
.endc

.end
