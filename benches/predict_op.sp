* pamsize LDO operating point bench, every load in one run
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout vout vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout cl {cload}
VCL cl 0 0

* Loads of the five slots, light to heavy, and the slot in use. The load
* expression has no spaces, because signoff finds each parameter of a run in it.
.param load_1 = 0.1m load_2 = 0.3m load_3 = 1m load_4 = 3m load_5 = 10m
.param cload = 100p
.param slot = 1
.param iload = {slot==1?load_1:slot==2?load_2:slot==3?load_3:slot==4?load_4:load_5}
.csparam load_in_use = {iload}

* Newton's method alone, from guesses taken from the predicted operating point
.param guess_scale = 1
.param guess_load = {iload}
.option klu itl1=100 gminsteps=0 srcsteps=0

.control
set num_threads=1
* Move the guesses to the run's temperature, and switch the transient operating
* point off, so that an operating point Newton cannot reach fails the run.
alterparam guess_temp = $temp
foreach index 1 2 3 4 5
  alterparam slot = $index
  reset
  optran 1 0 0 0 1u 0
  op

  * Count the first slot's Newton steps alone, because the Newton check takes one
  * count a log. Newton at the other slots stops at itl1 and then fails the run.
  if $index = 1
    rusage totiter
  end

  let iload_$index = load_in_use
  let vout_$index = v(vout)
  print iload_$index vout_$index

  * ngspice gives a delivering source a negative current
  let iq = (-i(vin) - @bl[i]) * 1e6

  * Print no current where ngspice fell back to a transient operating point,
  * because the load capacitor then still carries current and iq is false.
  let icl = abs(i(vcl))
  if icl < 1e-9
    let iq_$index = iq
    print iq_$index
  else
    echo "op: at $&load_in_use A the load capacitor carries $&icl A, so this is no DC operating point and iq is not given"
  end
end
.endc
.end
