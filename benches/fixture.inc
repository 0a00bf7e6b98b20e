* ---------------------------------------------------------------------------
* fixture.inc    source, device and mixer load shared by the benches
* ---------------------------------------------------------------------------

.include build/top/hoyvec.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}

* ---------------------------------------------------------------------------
* 100 ohm differential source
* ---------------------------------------------------------------------------

* EMF at node emf, split into two halves of opposite sign
EP     SRCP  0     emf   0   0.5
EN     SRCN  0     emf   0  -0.5
RSP    SRCP  inp   50    noisy=0
RSN    SRCN  inn   50    noisy=0

* ---------------------------------------------------------------------------
* Device
* ---------------------------------------------------------------------------

XDUT   VDD 0 inp inn outp outn
+      P_I_B0 P_I_B1 P_I_B2 P_I_B3 P_I_SGN P_I_SGN_B
+      P_Q_B0 P_Q_B1 P_Q_B2 P_Q_B3 P_Q_SGN P_Q_SGN_B  hoyvec

* ---------------------------------------------------------------------------
* Control pin drivers
* ---------------------------------------------------------------------------

RDI0   D_I_B0    P_I_B0    500
RDI1   D_I_B1    P_I_B1    500
RDI2   D_I_B2    P_I_B2    500
RDI3   D_I_B3    P_I_B3    500
RDIS   D_I_SGN   P_I_SGN   500
RDISB  D_I_SGN_B P_I_SGN_B 500
RDQ0   D_Q_B0    P_Q_B0    500
RDQ1   D_Q_B1    P_Q_B1    500
RDQ2   D_Q_B2    P_Q_B2    500
RDQ3   D_Q_B3    P_Q_B3    500
RDQS   D_Q_SGN   P_Q_SGN   500
RDQSB  D_Q_SGN_B P_Q_SGN_B 500

* ---------------------------------------------------------------------------
* Mixer input model
* ---------------------------------------------------------------------------

* 100 fF each side, and the 1 kohm that belongs to the next stage
XCLP   outp  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLN   outn  0     sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLOAD  outp  outn  1k    noisy=0
