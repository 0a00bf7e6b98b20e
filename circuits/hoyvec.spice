* ---------------------------------------------------------------------------
* hoyvec.spice    vector-modulator phase shifter, top level
* ---------------------------------------------------------------------------

.include hoyvec_bias.spice
.include hoyvec_lna.spice
.include hoyvec_ppf.spice
.include hoyvec_vm.spice
.include hoyvec_out.spice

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
* core can be drawn compactly, with their bottom plates on VSS.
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

.ends hoyvec
