* pamsize LDO loop gain bench, Tian's method
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout sense vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout cl {cload}
VCL cl 0 0
* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = {iload}
.option itl1=100 gminsteps=0 srcsteps=0

* probe in series from the load point to the sense line
VPROBE vout sense dc 0 ac 0
IPROBE 0 sense dc 0 ac 0

.control
set num_threads=1
* Move the guesses to the run's temperature, and switch the transient operating
* point off, so that an operating point Newton cannot reach fails the run.
alterparam guess_temp = $temp
reset
optran 1 0 0 0 1u 0
op
rusage totiter

* Give no figures where ngspice fell back to a transient operating point,
* because the load capacitor then still carries current and the loop is false.
let icl = abs(i(vcl))
if icl < 1e-9
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g

  * combine both injections into the loop gain
  let volt_ratio = -ac1.v(vout) / ac1.v(sense)
  let curr_ratio = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
  let gain = (volt_ratio * curr_ratio - 1) / (volt_ratio + curr_ratio + 2)
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  meas ac ugf_hz when gain_db = 0 fall = 1
  meas ac phase_deg find gain_deg at = ugf_hz
  meas ac dc_gain_db find gain_db at = 10
  let ugf = ugf_hz / 1e6
  let pm = 180 + phase_deg
  print ugf
  print pm
  print dc_gain_db
else
  echo "loop: the load capacitor carries $&icl A, so this is no DC operating point and no figure is given"
end
.endc
.end
