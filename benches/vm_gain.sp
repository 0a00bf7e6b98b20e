hoyvec_vm differential gain at 2.44 GHz, I code 15

* ---------------------------------------------------------------------------
* vm_gain.sp    vm core gain from the filter outputs to the summing nodes
* ---------------------------------------------------------------------------

.include circuits/hoyvec_bias.spice
.include circuits/hoyvec_ppf.spice
.include circuits/hoyvec_vm.spice
.include circuits/hoyvec_out.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

VDD      VDD      0        {vdd}
XBIAS    VDD      0        IB_LNA  IB_VM  IB_OUT  VCM_VM  VCM_OUT  hoyvec_bias

* the LNA's reference diode, which the bias output expects
XDLNA    IB_LNA   IB_LNA   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* ---------------------------------------------------------------------------
* 100 ohm differential source into the polyphase filter
* ---------------------------------------------------------------------------

VEMF     emf      0        dc 0 ac 1
EP       SRCP     0        emf  0   0.5
EN       SRCN     0        emf  0  -0.5
RSP      SRCP     inp      50   noisy=0
RSN      SRCN     inn      50   noisy=0

XPPF     0 inp inn IP IN QP QN VCM_VM  hoyvec_ppf

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

XDUT     VDD 0 IP IN QP QN SUMP SUMN I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B
+        Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B IB_VM  hoyvec_vm

* ---------------------------------------------------------------------------
* Output stage and mixer input model
* ---------------------------------------------------------------------------

XOUT     VDD 0 SUMP SUMN outp outn IB_OUT VCM_OUT  hoyvec_out
XCLP     outp  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLN     outn  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLOAD    outp  outn  1k    noisy=0

* ---------------------------------------------------------------------------
* Controls: I code 15 positive, Q code 0
* ---------------------------------------------------------------------------

* 500 ohm drivers and the 2 pF pin decoupling of the top level
VHIGH    HIGH     0        {vdd}
RI_B0    HIGH     I_B0     500
RI_B1    HIGH     I_B1     500
RI_B2    HIGH     I_B2     500
RI_B3    HIGH     I_B3     500
RI_SGN   HIGH     I_SGN    500
RI_SGNB  0        I_SGN_B  500
RQ_B0    0        Q_B0     500
RQ_B1    0        Q_B1     500
RQ_B2    0        Q_B2     500
RQ_B3    0        Q_B3     500
RQ_SGN   HIGH     Q_SGN    500
RQ_SGNB  0        Q_SGN_B  500

XCI_B0     I_B0     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B1     I_B1     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B2     I_B2     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B3     I_B3     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_SGN    I_SGN    0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_SGN_B  I_SGN_B  0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B0     Q_B0     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B1     Q_B1     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B2     Q_B2     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B3     Q_B3     0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_SGN    Q_SGN    0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_SGN_B  Q_SGN_B  0  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save v(ip) v(in) v(sump) v(sumn)
ac lin 1 2.44e9 2.44e9
let vm_gain_db = db((v(sump) - v(sumn)) / (v(ip) - v(in)))
echo "vm_gain_db = $&vm_gain_db"
rusage time
.endc

.end
