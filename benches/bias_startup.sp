hoyvec_bias start-up alone against a forced start

* ---------------------------------------------------------------------------
* bias_startup.sp    cold and forced start of two loaded bias blocks
* ---------------------------------------------------------------------------

.include circuits/hoyvec_bias.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

VRAMP  VDDR  0  PWL(0 0 {ramp} {vdd})
VFIX   VDDF  0  {vdd}

* ---------------------------------------------------------------------------
* Cold start, ramped supply
* ---------------------------------------------------------------------------

XCOLD  VDDR 0 IB_LNA_R IB_VM_R IB_OUT_R VCM_VM_R VCM_OUT_R  hoyvec_bias

* diodes of the LNA, VM core and output stage
XLNAR  IB_LNA_R  IB_LNA_R  0  0  sky130_fd_pr__nfet_01v8  w=4    l=1    nf=2   ad=0.58   as=1.16   pd=4.58   ps=9.16
XVMR   IB_VM_R   IB_VM_R   0  0  sky130_fd_pr__nfet_01v8  w=28   l=0.5  nf=20  ad=4.06   as=4.466  pd=33.8   ps=37.18
XOUTR  IB_OUT_R  IB_OUT_R  0  0  sky130_fd_pr__nfet_01v8  w=2.7  l=0.3  nf=1   ad=0.783  as=0.783  pd=6.58   ps=6.58

* ---------------------------------------------------------------------------
* Forced start, fixed supply
* ---------------------------------------------------------------------------

XWARM  VDDF 0 IB_LNA_F IB_VM_F IB_OUT_F VCM_VM_F VCM_OUT_F  hoyvec_bias

XLNAF  IB_LNA_F  IB_LNA_F  0  0  sky130_fd_pr__nfet_01v8  w=4    l=1    nf=2   ad=0.58   as=1.16   pd=4.58   ps=9.16
XVMF   IB_VM_F   IB_VM_F   0  0  sky130_fd_pr__nfet_01v8  w=28   l=0.5  nf=20  ad=4.06   as=4.466  pd=33.8   ps=37.18
XOUTF  IB_OUT_F  IB_OUT_F  0  0  sky130_fd_pr__nfet_01v8  w=2.7  l=0.3  nf=1   ad=0.783  as=0.783  pd=6.58   ps=6.58

* The forced copy starts from its conducting state, released after the
* operating point. ngspice skips an .ic on a net that does not exist, so
* both nets are read back below, and a renamed net stops the run.
.ic v(xwarm.ng)=0.74 v(xwarm.pg)=0.59

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.csparam tsettle = {ramp + 5u}
.csparam tstop   = {ramp + 5.2u}
.control

set ports = ( ib_lna ib_vm ib_out vcm_vm vcm_out )

foreach port $ports
  save v({$port}_r) v({$port}_f)
end
save v(xcold.ns) v(xwarm.ns) i(vramp) i(vfix)
save v(xwarm.ng) v(xwarm.pg)

tran 20n $&tstop

let forced_ng_v = v(xwarm.ng)[0]
let forced_pg_v = v(xwarm.pg)[0]
echo "forced_ng_v = $&forced_ng_v"
echo "forced_pg_v = $&forced_pg_v"

* cold over forced, each output, the core and the supply
let worst = 1
foreach port $ports
  meas tran {$port}_cold find v({$port}_r) at=$&tsettle
  meas tran {$port}_warm find v({$port}_f) at=$&tsettle
  let ratio = {$port}_cold / {$port}_warm
  echo "{$port}_ratio = $&ratio"
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
end

meas tran ns_cold find v(xcold.ns) at=$&tsettle
meas tran ns_warm find v(xwarm.ns) at=$&tsettle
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
