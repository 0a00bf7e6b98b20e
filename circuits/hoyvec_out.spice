* ---------------------------------------------------------------------------
* hoyvec_out.spice    resistive-load cascode output stage
* ---------------------------------------------------------------------------

.subckt hoyvec_out VDD VSS SUMP SUMN OUTP OUTN IB_OUT VCM_OUT

* ---------------------------------------------------------------------------
* AC coupling
* ---------------------------------------------------------------------------
* 1 pF and 1.3 kohm keep the coupling time constant under 2 ns at ss, so the
* coupling itself settles a code step inside 10 ns.
* Bottom plates face the gates to keep the summing node light.
XCCP     SUMP   GATEP    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCCN     SUMN   GATEN    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XRBP     GATEP  VCM_OUT  VSS  sky130_fd_pr__res_high_po  w=1.41  l=4.5
XRBN     GATEN  VCM_OUT  VSS  sky130_fd_pr__res_high_po  w=1.41  l=4.5

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
* A narrower diode finger gives a ratio of 134, which sets 5.2 mA from 42 uA
* at the tail's lower drain voltage. IB_OUT follows VDD/R, so the load drop
* holds near 0.55 V at every corner.
XDIODE   IB_OUT IB_OUT   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2.7  l=0.3   nf=1   ad=0.783  as=0.783  pd=6.58    ps=6.58
XTAIL    TAIL   IB_OUT   VSS   VSS  sky130_fd_pr__nfet_01v8  w=360  l=0.3   nf=120 ad=52.2   as=53.07  pd=394.8   ps=401.4

* ---------------------------------------------------------------------------
* Input pair and cascode
* ---------------------------------------------------------------------------
* Current and width are set by noise. At 2.6 mA a side the stage refers
* about 0.6 to the noise factor at ff, and 2I/gm is still about 0.17 V at
* ss. There is no degeneration because the gain cannot spare it.
* Each gate drives the opposite output, so the stage does not invert.
XINP     CASN   GATEP    TAIL  VSS  sky130_fd_pr__nfet_01v8  w=84   l=0.15  nf=12  ad=12.18  as=14.21  pd=87.48   ps=102.1
XINN     CASP   GATEN    TAIL  VSS  sky130_fd_pr__nfet_01v8  w=84   l=0.15  nf=12  ad=12.18  as=14.21  pd=87.48   ps=102.1

* Cascode gates sit at VDD. Twice the pair's width keeps their Vgs low, so
* the pair's drain stays high enough at 1.71 V and 85 C.
XCASN    OUTN   VDD      CASN  VSS  sky130_fd_pr__nfet_01v8  w=112  l=0.15  nf=16  ad=16.24  as=18.27  pd=116.6   ps=131.2
XCASP    OUTP   VDD      CASP  VSS  sky130_fd_pr__nfet_01v8  w=112  l=0.15  nf=16  ad=16.24  as=18.27  pd=116.6   ps=131.2

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Each load is two 2.85 um legs in parallel, so that the P and N legs
* interleave. Halves in series would carry two contact heads each.
XRLP1    VDD    OUTP     VSS  sky130_fd_pr__res_high_po  w=2.85  l=2.4
XRLP2    VDD    OUTP     VSS  sky130_fd_pr__res_high_po  w=2.85  l=2.4
XRLN1    VDD    OUTN     VSS  sky130_fd_pr__res_high_po  w=2.85  l=2.4
XRLN2    VDD    OUTN     VSS  sky130_fd_pr__res_high_po  w=2.85  l=2.4

.ends hoyvec_out
