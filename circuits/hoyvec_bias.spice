* ---------------------------------------------------------------------------
* hoyvec_bias.spice    constant-gm bias with start-up
* ---------------------------------------------------------------------------

.subckt hoyvec_bias VDD VSS IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------

* M2 is four times M1, so gm(M1) is near 1/RB and every overdrive follows 1/(mu RB)
XM1   NG    NG    VSS   VSS   sky130_fd_pr__nfet_01v8   w=16   l=1    nf=4   ad=2.32 as=3.48 pd=17.2 ps=25.7
XM2   PG    NG    NS    VSS   sky130_fd_pr__nfet_01v8   w=64   l=1    nf=16  ad=9.28 as=10.4 pd=68.6 ps=77.2
* 5.5 um gives 50 uA at tt with the contact heads
XRB   NS    VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=5.5

* L of 1 um keeps the mirror error under 2% across the 1.71 to 1.89 V supply
XM3   PG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9
XM4   NG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* MS2 is a weak pull-up of a few uA, so MS3 holds SU low once M1 conducts
XMS1  PG    SU    VSS   VSS   sky130_fd_pr__nfet_01v8   w=1    l=0.5  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2  SU    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8   w=0.42 l=8    nf=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3  SU    NG    VSS   VSS   sky130_fd_pr__nfet_01v8   w=4    l=1    nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Reference currents
* ---------------------------------------------------------------------------

XM5   IB_LNA PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9
* 200 uA, so the gate of the 30 VM tail units recovers within a few ns after
* a code change kicks it
XM6   IB_VM  PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=128  l=1    nf=32  ad=18.56 as=19.72 pd=137.3 ps=145.9
XM7   IB_OUT PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9

* ---------------------------------------------------------------------------
* VGA common mode
* ---------------------------------------------------------------------------

* MR1 is the VGA pair device scaled to 50 uA at its current density. RR1
* matches RB, so its drop tracks the tail and switch overdrives, and VCM_VM
* follows both Vth and overdrive through the corners.
XM8   VCM_VM PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9
XMR1  VCM_VM VCM_VM NR1 VSS   sky130_fd_pr__nfet_01v8   w=1.85 l=0.15 nf=1   ad=0.537 as=0.537 pd=4.28 ps=4.28
* 0.33 V at tt, VCM_VM 1.23 V. This splits the window between the tail
* (110 mV over Vdsat at fs, 1.71 V, 85 C, res low) and the pair, whose drain
* follows VDD (50 mV at the same crossing).
XRR1  NR1   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=28.8
XCV1  VCM_VM VSS                sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Output common mode
* ---------------------------------------------------------------------------

* The output pair device scaled to 400 uA, on a drop for its tail. VCM_OUT
* carries the common-mode step that a code change puts through the output
* coupling capacitors, so it runs at eight times the other references and has
* no decoupling capacitor. About 1 kohm here settles that step within 10 ns.
XM9   VCM_OUT PG  VDD   VDD   sky130_fd_pr__pfet_01v8   w=256  l=1    nf=64  ad=37.12 as=38.28 pd=274.6 ps=283.1
XMR2  VCM_OUT VCM_OUT NR2 VSS sky130_fd_pr__nfet_01v8   w=11.16 l=0.15 nf=4  ad=1.618 as=2.427 pd=12.32 ps=18.48
* 0.33 V at tt, VCM_OUT 1.23 V
XRR2  NR2   VSS   VSS         sky130_fd_pr__res_high_po w=5.73 l=13.2

* ---------------------------------------------------------------------------
* Wire loads until drawn
* ---------------------------------------------------------------------------

CW1   PG    VSS   20f
CW2   NG    VSS   10f
CW3   VCM_VM VSS  10f
CW4   VCM_OUT VSS 10f

.ends hoyvec_bias
