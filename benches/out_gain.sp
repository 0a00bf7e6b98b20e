hoyvec_out gain from the summing nodes into the mixer input

* ---------------------------------------------------------------------------
* out_gain.sp    output stage gain into the mixer model
* ---------------------------------------------------------------------------

.include circuits/hoyvec_bias.spice
.include circuits/hoyvec_out.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

VDD      VDD      0        {vdd}
XBIAS    VDD      0        IB_LNA  IB_VM  IB_OUT  VCM_VM  VCM_OUT  hoyvec_bias

* next-stage diodes on the references that the output stage does not use
XDLNA    IB_LNA   IB_LNA   0  0  sky130_fd_pr__nfet_01v8  w=4   l=1    nf=2   ad=0.58  as=1.16   pd=4.58  ps=9.16
XDVM     IB_VM    IB_VM    0  0  sky130_fd_pr__nfet_01v8  w=28  l=0.5  nf=20  ad=4.06  as=4.466  pd=33.8  ps=37.18

* ---------------------------------------------------------------------------
* Summing node as the VM core presents it
* ---------------------------------------------------------------------------

* The source sits on top of VDD behind the VM core's own two legs a side,
* so the summing nodes keep their supply-side DC level and their source
* impedance follows the poly corner.
VEMF     emf      0        dc 0  ac 1
EP       SRCP     VDD      emf  0   0.5
EN       SRCN     VDD      emf  0  -0.5
XRP1     SRCP     SUMP     0  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRP2     SRCP     SUMP     0  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRN1     SRCN     SUMN     0  sky130_fd_pr__res_high_po  w=5.73  l=3.9
XRN2     SRCN     SUMN     0  sky130_fd_pr__res_high_po  w=5.73  l=3.9

* ---------------------------------------------------------------------------
* Device under test and mixer input model
* ---------------------------------------------------------------------------

XDUT     VDD 0 SUMP SUMN OUTP OUTN IB_OUT VCM_OUT  hoyvec_out
XCLP     OUTP     0        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
XCLN     OUTN     0        sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92
RLOAD    OUTP     OUTN     1k  noisy=0

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save v(SUMP) v(SUMN) v(OUTP) v(OUTN)
ac lin 9 2.40e9 2.48e9
let gain        = db((v(OUTP) - v(OUTN)) / (v(SUMP) - v(SUMN)))
let out_gain_db = vecmin(gain)
echo "out_gain_db = $&out_gain_db"
rusage time
.endc

.end
