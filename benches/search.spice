* CESRO frequency search: a probe picks the high-band code, then tune is set
* The deck sets target (Hz) first; the last run is left loaded with code and vt in force.
* Currents are counted in tail units: code k gives 6 + k, the tune leg ratio (0.5 + vt/0.8).

.control
set num_threads=1
set ratio = 1.28
* probe at code 4, tune 0
alterparam rng = 1
alterparam code = 4
alterparam vt = 0
reset
tran 20p 130n 0 20p
let vhalf = 0.5 * mean(v(vdd))
meas tran ta when v(out0)=$&vhalf rise=1 from=100n
meas tran tb when v(out0)=$&vhalf rise=7 from=100n
let fprobe = 6 / (tb - ta)
let need = (10 + 0.5 * $ratio) * $target / fprobe

* pick the code that leaves tune nearest its centre
let code = floor(need - 6 - 0.5 * $ratio + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
let vt = 0.8 * (need - 6 - code) / $ratio - 0.4
if vt > 0.38
  let vt = 0.38
end
if vt < -0.38
  let vt = -0.38
end
set code_value = "$&code"
set vt_value = "$&vt"
destroy all

* tune runs, at most three: correct tune by the local slope, and step the code when tune would leave its range
set done = 0
repeat 3
  if $done < 1
    alterparam code = $code_value
    alterparam vt = $vt_value
    reset
    tran 20p 130n 0 20p
    let vhalf = 0.5 * mean(v(vdd))
    meas tran ta when v(out0)=$&vhalf rise=1 from=100n
    meas tran tb when v(out0)=$&vhalf rise=7 from=100n
    let fnow = 6 / (tb - ta)
    let units = 6 + $code_value + $ratio * (0.5 + $vt_value / 0.8)
    let slope = fnow * $ratio / 0.8 / units
    let vt = $vt_value + ($target - fnow) / slope
    let code = $code_value
    if abs($target - fnow) < 0.002 * $target
      set done = 1
    end
    if vt > 0.38
      if code < 7
        let code = code + 1
        let vt = vt - 0.8 / $ratio
      end
    end
    if vt < -0.38
      if code > 0
        let code = code - 1
        let vt = vt + 0.8 / $ratio
      end
    end
    if vt > 0.4
      let vt = 0.4
    end
    if vt < -0.4
      let vt = -0.4
    end
    set code_value = "$&code"
    set vt_value = "$&vt"
    destroy all
  end
end

* final run
alterparam code = $code_value
alterparam vt = $vt_value
reset
tran 20p 150n 0 20p
.endc
