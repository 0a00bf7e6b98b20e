* ---------------------------------------------------------------------------
* hoyvec_vm.spice    i/q gilbert vgas on a shared summing load
* ---------------------------------------------------------------------------

.include hoyvec_slice.spice

.subckt hoyvec_vm VDD VSS IP IN QP QN SUMP SUMN I_B0 I_B1 I_B2 I_B3 I_SGN I_SGN_B
+ Q_B0 Q_B1 Q_B2 Q_B3 Q_SGN Q_SGN_B IB_VM

* ---------------------------------------------------------------------------
* Unit-current mirror
* ---------------------------------------------------------------------------
* Narrower fingers than the tails give a ratio of 1.45, which sets the 0.27 mA
* unit from 200 uA at the tails' lower drain voltage. The diode current is
* four units' worth so that the shared gate recovers within a few ns when
* a code change turns many tails off at once.
XDIODE   IB_VM  IB_VM  VSS  VSS  sky130_fd_pr__nfet_01v8  w=28   l=0.5  nf=20 ad=4.06   as=4.466  pd=33.8   ps=37.18

* ---------------------------------------------------------------------------
* Summing load
* ---------------------------------------------------------------------------
* Two 294 ohm legs a side let the two loads interdigitate. The larger load
* gives the VM core more gain ahead of the output stage, for the noise
* figure, and the quads still keep at least 140 mV over Vdsat under its drop
* at every crossing.
XRP1     VDD  SUMP  VSS  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRP2     VDD  SUMP  VSS  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRN1     VDD  SUMN  VSS  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRN2     VDD  SUMN  VSS  sky130_fd_pr__res_high_po  w=5.73  l=3.9

* ---------------------------------------------------------------------------
* I slices
* ---------------------------------------------------------------------------
XI0_0    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B0 IB_VM  hoyvec_slice
XI1_0    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B1 IB_VM  hoyvec_slice
XI1_1    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B1 IB_VM  hoyvec_slice
XI2_0    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B2 IB_VM  hoyvec_slice
XI2_1    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B2 IB_VM  hoyvec_slice
XI2_2    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B2 IB_VM  hoyvec_slice
XI2_3    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B2 IB_VM  hoyvec_slice
XI3_0    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_1    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_2    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_3    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_4    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_5    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_6    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice
XI3_7    VDD  VSS  IP    IN    SUMP SUMN I_SGN I_SGN_B I_B3 IB_VM  hoyvec_slice

* ---------------------------------------------------------------------------
* Q slices
* ---------------------------------------------------------------------------
XQ0_0    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B0 IB_VM  hoyvec_slice
XQ1_0    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B1 IB_VM  hoyvec_slice
XQ1_1    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B1 IB_VM  hoyvec_slice
XQ2_0    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B2 IB_VM  hoyvec_slice
XQ2_1    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B2 IB_VM  hoyvec_slice
XQ2_2    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B2 IB_VM  hoyvec_slice
XQ2_3    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B2 IB_VM  hoyvec_slice
XQ3_0    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_1    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_2    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_3    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_4    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_5    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_6    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice
XQ3_7    VDD  VSS  QP    QN    SUMP SUMN Q_SGN Q_SGN_B Q_B3 IB_VM  hoyvec_slice

.ends hoyvec_vm
