hoyvec bias start-up in the whole chain against a forced start

* ---------------------------------------------------------------------------
* startup.sp    cold and forced start of two loaded chains
* ---------------------------------------------------------------------------

.include build/top/hoyvec.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VRAMP  VDDR  0  PWL(0 0 {ramp} {vdd})
VFIX   VDDF  0  {vdd}

* ---------------------------------------------------------------------------
* Cold start, ramped supply
* ---------------------------------------------------------------------------

* source at zero EMF, 50 ohm a side
RSPR   INP_R   0  50
RSNR   INN_R   0  50

XCOLD  VDDR 0 INP_R INN_R OUTP_R OUTN_R
+      PIB0_R PIB1_R PIB2_R PIB3_R PIS_R PISB_R
+      PQB0_R PQB1_R PQB2_R PQB3_R PQS_R PQSB_R  hoyvec

* state 1 at max gain (I +11, Q +11)

* Drivers at a high level follow the ramped supply, as logic on that supply
* would, so no pin is driven above VDD while it rises.
EIB0R  DIB0_R  0  VDDR 0  1
EIB1R  DIB1_R  0  VDDR 0  1
EIB3R  DIB3_R  0  VDDR 0  1
EISR   DIS_R   0  VDDR 0  1
EQB0R  DQB0_R  0  VDDR 0  1
EQB1R  DQB1_R  0  VDDR 0  1
EQB3R  DQB3_R  0  VDDR 0  1
EQSR   DQS_R   0  VDDR 0  1

RIB0R  DIB0_R  PIB0_R  500
RIB1R  DIB1_R  PIB1_R  500
RIB2R  0       PIB2_R  500
RIB3R  DIB3_R  PIB3_R  500
RISR   DIS_R   PIS_R   500
RISBR  0       PISB_R  500
RQB0R  DQB0_R  PQB0_R  500
RQB1R  DQB1_R  PQB1_R  500
RQB2R  0       PQB2_R  500
RQB3R  DQB3_R  PQB3_R  500
RQSR   DQS_R   PQS_R   500
RQSBR  0       PQSB_R  500

XCLPR  OUTP_R  0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLNR  OUTN_R  0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLR    OUTP_R  OUTN_R  1k

* ---------------------------------------------------------------------------
* Forced start, fixed supply
* ---------------------------------------------------------------------------

RSPF   INP_F   0  50
RSNF   INN_F   0  50

XWARM  VDDF 0 INP_F INN_F OUTP_F OUTN_F
+      PIB0_F PIB1_F PIB2_F PIB3_F PIS_F PISB_F
+      PQB0_F PQB1_F PQB2_F PQB3_F PQS_F PQSB_F  hoyvec

RIB0F  VDDF    PIB0_F  500
RIB1F  VDDF    PIB1_F  500
RIB2F  0       PIB2_F  500
RIB3F  VDDF    PIB3_F  500
RISF   VDDF    PIS_F   500
RISBF  0       PISB_F  500
RQB0F  VDDF    PQB0_F  500
RQB1F  VDDF    PQB1_F  500
RQB2F  0       PQB2_F  500
RQB3F  VDDF    PQB3_F  500
RQSF   VDDF    PQS_F   500
RQSBF  0       PQSB_F  500

XCLPF  OUTP_F  0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCLNF  OUTN_F  0  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
RLF    OUTP_F  OUTN_F  1k

* The forced copy starts from its conducting state, released after the
* operating point. ngspice skips an .ic on a net that does not exist, so
* both nets are read back below, and a renamed net stops the run.
.ic v(xwarm.xbias.ng)=0.74 v(xwarm.xbias.pg)=0.59

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.csparam tsettle = {ramp + 5u}
.csparam tstop   = {ramp + 5.2u}
.control

* every port of hoyvec_bias but VDD and VSS, one line a port, by its net at the top level
set ports = ( ib_lna )
set ports = ( $ports ib_vm )
set ports = ( $ports ib_out )
set ports = ( $ports vcm_vm )
set ports = ( $ports vcm_out )

foreach port $ports
  save v(xcold.{$port}) v(xwarm.{$port})
end
save v(xcold.xbias.ns) v(xwarm.xbias.ns) i(vramp) i(vfix)
save v(xwarm.xbias.ng) v(xwarm.xbias.pg)

* There is no RF here, so the step is held to 20 ns. A 2 ns run agreed
* within 1e-5 and took four to seven times as long.
tran 20n $&tstop

let forced_ng_v = v(xwarm.xbias.ng)[0]
let forced_pg_v = v(xwarm.xbias.pg)[0]
echo "forced_ng_v = $&forced_ng_v"
echo "forced_pg_v = $&forced_pg_v"

* cold over forced, each output, the core and the supply
let worst = 1
foreach port $ports
  meas tran {$port}_cold find v(xcold.{$port}) at=$&tsettle
  meas tran {$port}_warm find v(xwarm.{$port}) at=$&tsettle
  let ratio = {$port}_cold / {$port}_warm
  echo "{$port}_ratio = $&ratio"
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
end

meas tran ns_cold find v(xcold.xbias.ns) at=$&tsettle
meas tran ns_warm find v(xwarm.xbias.ns) at=$&tsettle
let ratio = ns_cold / ns_warm
echo "ns_ratio = $&ratio"
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end

meas tran idd_cold find i(vramp) at=$&tsettle
meas tran idd_warm find i(vfix) at=$&tsettle
let ratio = idd_cold / idd_warm
echo "supply_ratio = $&ratio"
if abs(ratio - 1) > abs(worst - 1)
  let worst = ratio
end

let start_ratio = worst
echo "start_ratio = $&start_ratio"
rusage time
.endc
.end
