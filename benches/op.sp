* pamsize LDO operating point bench
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout cl {cload}
VCL cl 0 0
* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = {iload}
.option klu itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
* Move the guesses to the run's temperature, and switch the transient operating
* point off, so that an operating point Newton cannot reach fails the run.
alterparam guess_temp = $temp
reset
optran 1 0 0 0 1u 0
op
rusage totiter
* ngspice gives a delivering source a negative current
let vout = v(vout)
let iq = (-i(vin) - @bl[i]) * 1e6
print vout

* Print no current where ngspice fell back to a transient operating point,
* because the load capacitor then still carries current and iq is false.
let icl = abs(i(vcl))
if icl < 1e-9
  print iq
else
  echo "op: the load capacitor carries $&icl A, so this is no DC operating point and iq is not given"
end
.endc
.end
