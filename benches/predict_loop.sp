* pamsize LDO loop gain bench, Tian's method, every load in one run
VIN vin 0 {vdd}
VREF vref 0 1.2
XDUT vin vout sense vref 0 pamsize_ldo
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

* probe in series from the load point to the sense line
VPROBE vout sense dc 0 ac 0
IPROBE 0 sense dc 0 ac 0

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
  print iload_$index

  * Give no figures where ngspice fell back to a transient operating point,
  * because the load capacitor then still carries current and the loop is false.
  let icl = abs(i(vcl))
  if icl < 1e-9
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 10 100meg

    * Keep the name of this sweep's plot, because each load adds two plots
    * and a fixed name such as ac1 would read the first load's sweep.
    set voltage_plot = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 10 100meg

    * combine both injections into the loop gain
    let volt_ratio = -{$voltage_plot}.v(vout) / {$voltage_plot}.v(sense)
    let curr_ratio = -i(vprobe) / (1 + i(vprobe))
    let gain = (volt_ratio * curr_ratio - 1) / (volt_ratio + curr_ratio + 2)
    let gain_db = db(gain)
    let gain_deg = 180 / pi * cph(gain)

    * crossing measures
    * Walk the sweep for every unity crossing, because a loop may fall through
    * unity more than once and a failed meas would void the run.
    let hertz = real(frequency)
    let points = length(gain_db)
    let rises = 0
    let falls = 0
    let unity_hz = 0
    let least = 0
    let octave = 0
    let octave_found = 0
    let point = 1
    while point lt points
      let low = log10(hertz[point - 1])
      let high = log10(hertz[point])
      if gain_db[point - 1] lt 0 and gain_db[point] ge 0
        let rises = rises + 1
      end

      * interpolate a falling crossing in log frequency
      if gain_db[point - 1] ge 0 and gain_db[point] lt 0
        let share = gain_db[point - 1] / (gain_db[point - 1] - gain_db[point])
        let margin = 180 + gain_deg[point - 1] + share * (gain_deg[point] - gain_deg[point - 1])
        if falls eq 0
          let unity_hz = 10 ^ (low + share * (high - low))
          let least = margin
        end
        if margin lt least
          let least = margin
        end
        let falls = falls + 1
      end

      * take the gain an octave above the first falling crossing
      if falls gt 0 and octave_found eq 0 and hertz[point] ge 2 * unity_hz
        let share = (log10(2 * unity_hz) - low) / (high - low)
        let octave = gain_db[point - 1] + share * (gain_db[point] - gain_db[point - 1])
        let octave_found = 1
      end
      let point = point + 1
    end

    * Print no margin where the gain never falls through unity, so that the
    * run fails for want of a figure rather than passing on a zero.
    if falls gt 0
      let ugf_$index = unity_hz / 1e6
      let pm_$index = least
      print ugf_$index
      print pm_$index
    end
    let crossings_$index = rises + falls
    print crossings_$index
    if octave_found gt 0
      let gain_octave_db_$index = octave
      print gain_octave_db_$index
    end
    meas ac dc_gain_db_$index find gain_db at = 10
    print dc_gain_db_$index
    * end of crossing measures
  else
    echo "loop: at $&load_in_use A the load capacitor carries $&icl A, so this is no DC operating point and no figure is given"
  end
end
.endc
.end
