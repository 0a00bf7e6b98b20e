* ---------------------------------------------------------------------------
* hoyvec.spice    vector-modulator phase shifter, top level
* ---------------------------------------------------------------------------

.subckt hoyvec VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N
+ I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B

XBIAS  VDD VSS IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT                  hoyvec_bias
XLNA   VDD VSS RFIN_P RFIN_N LNA_P LNA_N IB_LNA                    hoyvec_lna
XPPF   VSS LNA_P LNA_N IP IN QP QN VCM_VM                          hoyvec_ppf
XVM    VDD VSS IP IN QP QN SUMP SUMN
+      I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B
+      IB_VM                                                       hoyvec_vm
XOUT   VDD VSS SUMP SUMN RFOUT_P RFOUT_N IB_OUT VCM_OUT            hoyvec_out

* ---------------------------------------------------------------------------
* Control-pin decoupling
* ---------------------------------------------------------------------------
* Each pin gets 2 pF, which makes its gates an RF ground behind the 500 ohm
* driver with a 1 ns time constant. They sit outside the VM core so that the
* core can be drawn compactly. Bottom plates sit on VSS and need no plate load.
XCI_B0     I_B0     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B1     I_B1     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B2     I_B2     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_B3     I_B3     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_SGN    I_SGN    VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCI_SGN_B  I_SGN_B  VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B0     Q_B0     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B1     Q_B1     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B2     Q_B2     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_B3     Q_B3     VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_SGN    Q_SGN    VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
XCQ_SGN_B  Q_SGN_B  VSS  sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6

* ---------------------------------------------------------------------------
* Wire loads until drawn
* ---------------------------------------------------------------------------

* RF nets between blocks run about 100 um at 0.1 fF/um
CWL1   LNA_P   VSS  10f
CWL2   LNA_N   VSS  10f
CWI1   IP      VSS  10f
CWI2   IN      VSS  10f
CWQ1   QP      VSS  10f
CWQ2   QN      VSS  10f
CWS1   SUMP    VSS  10f
CWS2   SUMN    VSS  10f

* bias nets run to every block
CWB1   IB_LNA  VSS  20f
CWB2   IB_VM   VSS  20f
CWB3   IB_OUT  VSS  20f
CWB4   VCM_VM  VSS  20f
CWB5   VCM_OUT VSS  20f

.ends hoyvec
