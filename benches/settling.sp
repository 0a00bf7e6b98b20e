hoyvec settling of gain and phase after large code changes, against ac

* ---------------------------------------------------------------------------
* settling.sp    transient settings held long, judged against ac
* ---------------------------------------------------------------------------

.include benches/fixture.inc
.include benches/settling_pins.inc

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* The trapezoidal rule at a fixed step h answers a tone of frequency f as
* the circuit would at tan(pi f h) / (pi h), so at 20 ps the phase reads
* 1.1 deg low against ac. The transient tone is placed at the inverse of
* that warp, and the fits see the response at 2.44 GHz. The post script
* must be given the same step.
.param pi_value  = 3.141592653589793
.param rf_freq   = 2.44G
.param tran_step = 20p
.param tran_freq = {atan(pi_value * rf_freq * tran_step) / (pi_value * tran_step)}

* unit EMF for ac, -40 dBm available for the transient
VEMF   emf  0  dc 0 ac 1 sin(0 8.944m {tran_freq})

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The pin sources are PWL for the transient, and alter sets their dc value
* for each ac run. The last pass sets setting 0 again without an ac, so the
* operating point of either kind starts from the first slot's setting.
.csparam vdd_cs = {vdd}
.csparam step_cs = {tran_step}
.control
save v(outp) v(outn) v(emf)
set appendwrite
compose icode values 15 11 0 11 15 11 0 11  3 2 0 2 3 2 0 2
compose isign values  1  1 1  0  0  0 1  1  1 1 1 0 0 0 1 1
compose qcode values  0 11 15 11 0 11 15 11 0 2 3 2 0 2 3 2
compose qsign values  1  1 1  1  1  0 0  0  1 1 1 1 1 0 0 0
let run = 0
while run < 17
  let setting = run - 16 * floor(run / 16)
  let ic = icode[setting]
  let qc = qcode[setting]
  let level = vdd_cs * (ic - 2 * floor(ic / 2))
  alter vib0 dc = $&level
  let level = vdd_cs * (floor(ic / 2) - 2 * floor(ic / 4))
  alter vib1 dc = $&level
  let level = vdd_cs * (floor(ic / 4) - 2 * floor(ic / 8))
  alter vib2 dc = $&level
  let level = vdd_cs * floor(ic / 8)
  alter vib3 dc = $&level
  let level = vdd_cs * isign[setting]
  alter vis dc = $&level
  let level = vdd_cs * (1 - isign[setting])
  alter visb dc = $&level
  let level = vdd_cs * (qc - 2 * floor(qc / 2))
  alter vqb0 dc = $&level
  let level = vdd_cs * (floor(qc / 2) - 2 * floor(qc / 4))
  alter vqb1 dc = $&level
  let level = vdd_cs * (floor(qc / 4) - 2 * floor(qc / 8))
  alter vqb2 dc = $&level
  let level = vdd_cs * floor(qc / 8)
  alter vqb3 dc = $&level
  let level = vdd_cs * qsign[setting]
  alter vqs dc = $&level
  let level = vdd_cs * (1 - qsign[setting])
  alter vqsb dc = $&level
  if run < 16
    ac lin 1 2.44G 2.44G
    write settling.raw v(outp) v(outn) v(emf)
  end
  let run = run + 1
end

* 17 slots of 40 ns, measured by measure/settling.tcl
tran $&step_cs 680n
write settling.raw v(outp) v(outn) v(emf)
rusage time
.endc
.end
