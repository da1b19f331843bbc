* pamsize LDO loop gain bench, Tian's method, every load in one run
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout sense vref 0 pamsize_ldo
BL vout 0 i = {iload} * min(1, max(v(vout), 0) / 1.5)
CL vout cl {cload}
VCL cl 0 0

* Loads of the three slots, light to heavy, and the slot in use. The load
* expression has no spaces, because signoff finds each parameter of a run in it.
.param load_1 = 0.1m load_2 = 1m load_3 = 10m
.param cload = 100p
.param slot = 1
.param iload = {slot==1?load_1:slot==2?load_2:load_3}
.csparam load_in_use = {iload}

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
foreach index 1 2 3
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
  print iload_$index

  * Give no figures where ngspice fell back to a transient operating point,
  * because the load capacitor then still carries current and the loop is false.
  let icl = abs(i(vcl))
  if icl < 1e-9
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 10 1g

    * Keep the name of this sweep's plot, because each load adds two plots
    * and a fixed name such as ac1 would read the first load's sweep.
    set voltage_plot = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 10 1g

    * combine both injections into the loop gain
    let volt_ratio = -{$voltage_plot}.v(vout) / {$voltage_plot}.v(sense)
    let curr_ratio = -i(vprobe) / (1 + i(vprobe))
    let gain = (volt_ratio * curr_ratio - 1) / (volt_ratio + curr_ratio + 2)
    let gain_db = db(gain)
    let gain_deg = 180 / pi * cph(gain)
    meas ac ugf_hz_$index when gain_db = 0 fall = 1
    meas ac phase_deg_$index find gain_deg at = ugf_hz_$index
    meas ac dc_gain_db_$index find gain_db at = 10
    let ugf_$index = ugf_hz_$index / 1e6
    let pm_$index = 180 + phase_deg_$index
    print ugf_$index
    print pm_$index
    print dc_gain_db_$index
  else
    echo "loop: at $&load_in_use A the load capacitor carries $&icl A, so this is no DC operating point and no figure is given"
  end
end
.endc
.end
