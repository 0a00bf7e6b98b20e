* ---------------------------------------------------------------------------
* hoyvec_bias.spice    constant-gm and supply-ratio bias
* ---------------------------------------------------------------------------

.subckt hoyvec_bias VDD VSS IB_LNA IB_VM IB_OUT VCM_VM VCM_OUT

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------

* M2 is eight times M1, so gm(M1) is near 1.3/RB and every overdrive follows
* 1/(mu RB). The loop turns a ratio error of the pmos mirror into 1.5 times
* that error of reference current, where a ratio of 4 gave twice, and the
* pair's threshold mismatch into about a quarter less.
XM1   NG    NG    VSS   VSS   sky130_fd_pr__nfet_01v8   w=16   l=1    nf=4   ad=2.32 as=3.48 pd=17.2 ps=25.7
XM2   PG    NG    NS    VSS   sky130_fd_pr__nfet_01v8   w=128  l=1    nf=32  ad=18.56 as=19.72 pd=137.28 ps=145.86

* Two series pairs in parallel set 50 uA at tt with the contact heads. The
* four segments give RB four times the area of one, because its own spread
* enters the current twice.
XRB1  NS    NB1   VSS         sky130_fd_pr__res_high_po w=1.41 l=8.13
XRB2  NB1   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=8.13
XRB3  NS    NB2   VSS         sky130_fd_pr__res_high_po w=1.41 l=8.13
XRB4  NB2   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=8.13

* 8/2 um fingers in the pmos mirror and its copies to the LNA, the VM core
* and VX about halve their ratio errors against 4/1 um fingers.
XM3   PG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8   w=64   l=2    nf=8   ad=9.28 as=11.6 pd=66.32 ps=82.9
XM4   NG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8   w=64   l=2    nf=8   ad=9.28 as=11.6 pd=66.32 ps=82.9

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

XM5   IB_LNA PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=64   l=2    nf=8   ad=9.28 as=11.6 pd=66.32 ps=82.9
* 300 uA, of which the helper diode DV takes a third and the VM core's own
* diode the rest, so the unit current is unchanged and the gate of the 30 VM
* tail units recovers faster after a code change kicks it
XM6   IB_VM  PG   VDD   VDD   sky130_fd_pr__pfet_01v8   w=384  l=2    nf=48  ad=55.68 as=58.0 pd=397.92 ps=414.5
XDV   IB_VM  IB_VM VSS  VSS   sky130_fd_pr__nfet_01v8   w=14   l=0.5  nf=10  ad=2.03 as=2.436 pd=16.9 ps=20.28

* ---------------------------------------------------------------------------
* VGA common mode
* ---------------------------------------------------------------------------

* MR1 is the VGA pair device at its current density on a small drop, so VX
* sits near the lowest VCM_VM that leaves the tail and switch their overdrive.
* The highest follows VDD, because the pair's drain sits one quad Vgs under
* the sign pins. RV1 and RV2 put VCM_VM 0.43 of the way from VX to VDD, about
* mid-window at every corner: about 220 mV each side at tt, ss and ff, and
* 78 mV at fs, 1.71 V, 85 C, res low, where a ground-referred replica left
* the pair 50 mV.
XM8   VX    PG    VDD   VDD   sky130_fd_pr__pfet_01v8   w=64   l=2    nf=8   ad=9.28 as=11.6 pd=66.32 ps=82.9
XMR1  VX    VX    NR1   VSS   sky130_fd_pr__nfet_01v8   w=1.85 l=0.15 nf=1   ad=0.537 as=0.537 pd=4.28 ps=4.28
XRR1  NR1   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=4
XRV1  VDD   VCM_VM VSS        sky130_fd_pr__res_high_po w=0.69 l=40
XRV2  VCM_VM VX   VSS         sky130_fd_pr__res_high_po w=0.69 l=30
XCV1  VCM_VM VSS                sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Output-stage current
* ---------------------------------------------------------------------------

* The loop holds 0.55 VDD across RS, so IB_OUT follows VDD/R instead of the
* 1/(mu R^2) of the beta multiplier. The output loads are the same poly, so
* their drop stays near 0.55 V at every corner and the stage neither starves
* its stack at 85 C and 1.71 V nor draws 40% more current where R is low.
XRD1  VDD   VD    VSS         sky130_fd_pr__res_high_po w=0.69 l=56.7
XRD2  VD    VSS   VSS         sky130_fd_pr__res_high_po w=0.69 l=69.3

* error amplifier, biased from the beta multiplier
* A 12 uA tail on NG and a 16 um pair near weak inversion keep the tail over
* its Vdsat with both inputs at 0.55 VDD, down to 1.71 V at ss.
XMA0  TA    NG    VSS   VSS   sky130_fd_pr__nfet_01v8   w=4    l=1    nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1  NA    VS    TA    VSS   sky130_fd_pr__nfet_01v8   w=16   l=1    nf=4   ad=2.32 as=3.48 pd=17.2 ps=25.7
XMA2  PO    VD    TA    VSS   sky130_fd_pr__nfet_01v8   w=16   l=1    nf=4   ad=2.32 as=3.48 pd=17.2 ps=25.7
XMA3  NA    NA    VDD   VDD   sky130_fd_pr__pfet_01v8   w=4    l=1    nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4  PO    NA    VDD   VDD   sky130_fd_pr__pfet_01v8   w=4    l=1    nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5.4 pF sets the dominant pole, for 60 to 70 deg of phase margin at every
* corner with the 24 kohm node at VS as the second pole. PO follows VDD.
XCA   PO    VDD               sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* 23.8 kohm sets 42 uA and the output tail to 5.2 mA at tt. The rest of the
* power row is kept for mismatch, at the cost of 0.03 dB of noise figure at
* 85 C.
XMS   VS    PO    VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9
XRS   VS    VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=102.06
XM7   IB_OUT PO   VDD   VDD   sky130_fd_pr__pfet_01v8   w=32   l=1    nf=8   ad=4.64 as=5.8  pd=34.3 ps=42.9

* ---------------------------------------------------------------------------
* Output common mode
* ---------------------------------------------------------------------------

* The cascode gates sit at VDD, so the pair's drain follows the supply. Taking
* VCM_OUT as 0.78 VDD splits each supply step between the pair and the tail,
* and no device is left with the whole of a 1.71 V supply at 85 C.
* The divider runs at 35 uA (9 kohm seen from VCM_OUT). CO takes the charge
* that a code change puts through the two 1 pF coupling capacitors, so the
* gates settle with the 1 ns of their own resistors and VCM_OUT moves by
* about 2 pF / 82 pF of the step. The divider alone would leave the gates
* a time constant near 20 ns, and 40 pF left 0.197 dB of settling error at
* fs, 1.71 V, 85 C, res low.
XRO1  VDD   VCM_OUT VSS       sky130_fd_pr__res_high_po w=1.41 l=48.9
XRO2  VCM_OUT VSS VSS         sky130_fd_pr__res_high_po w=1.41 l=176.98
* about 80 pF of gate in inversion, a quarter of the area of a MIM
XCO   VSS   VCM_OUT VSS VSS   sky130_fd_pr__nfet_01v8   w=40   l=4    nf=4   m=60  ad=5.8 as=8.7 pd=42.9 ps=64.4

.ends hoyvec_bias
