* ---------------------------------------------------------------------------
* hoyvec_slice.spice    one gilbert unit of the vector modulator
* ---------------------------------------------------------------------------

.subckt hoyvec_slice VDD VSS INP INN SUMP SUMN SGN SGN_B BIT NBIAS

* tail unit
* Vdsat 0.1 V at ss and 0.2 V at ff for the 0.27 mA unit, L 0.5 for matching.
XTAIL  TAIL   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8  w=40.5  l=0.5   nf=27  ad=6.09   as=6.09   pd=50.12  ps=50.12

* bit switch
* Drop about 20 mV at ss to leave the tail its headroom.
XSW    SOURCE BIT    TAIL   VSS  sky130_fd_pr__nfet_01v8  w=12    l=0.15  nf=4   ad=1.74   as=2.61   pd=13.16  ps=19.74

* source pull-up
* Holds the pair's common source at VDD while the bit is low. Left floating,
* the off pair drifts out of weak inversion over tens of ns and moves its
* gate load on the filter after every code change.
XPU    SOURCE BIT    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* input pair
* Effective overdrive 2I/gm of 0.15 V at ss, 0.2 V at tt and 0.26 V at ff.
XPP    DRAINP INP    SOURCE VSS  sky130_fd_pr__nfet_01v8  w=5     l=0.15  nf=2   ad=0.725  as=1.45   pd=5.58   ps=11.16
XPN    DRAINN INN    SOURCE VSS  sky130_fd_pr__nfet_01v8  w=5     l=0.15  nf=2   ad=0.725  as=1.45   pd=5.58   ps=11.16

* sign quad
* Gates sit at 0 or VDD, so the conducting pair runs as a saturated cascode.
* Shared drains face the summing nodes to keep their junction load small.
XQ1    SUMP   SGN    DRAINP VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
XQ2    SUMN   SGN    DRAINN VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
XQ3    SUMN   SGN_B  DRAINP VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16
XQ4    SUMP   SGN_B  DRAINN VSS  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=2   ad=0.435  as=0.87   pd=3.58   ps=7.16

.ends hoyvec_slice
