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
.option klu itl1=100 gminsteps=0 srcsteps=0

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
  ac dec 20 10 100meg
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 100meg

  * combine both injections into the loop gain
  let volt_ratio = -ac1.v(vout) / ac1.v(sense)
  let curr_ratio = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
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
    let ugf = unity_hz / 1e6
    let pm = least
    print ugf
    print pm
  end
  let crossings = rises + falls
  print crossings
  if octave_found gt 0
    let gain_octave_db = octave
    print gain_octave_db
  end
  meas ac dc_gain_db find gain_db at = 10
  print dc_gain_db
  * end of crossing measures
else
  echo "loop: the load capacitor carries $&icl A, so this is no DC operating point and no figure is given"
end
.endc
.end
