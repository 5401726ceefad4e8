* CESRO frequency search
* The deck sets target (Hz), ringp and ringn (a ring node pair) and saves both nodes. A probe run at
* high band code 4 and tune 0 picks the code; the next run is paused at tcheck, its tune is corrected
* by a secant through the last two measured points, and it runs on to tstop. A correction that would
* leave the tune range steps the code and starts a third run instead; the third run always runs on.
* Currents are counted in tail units: code k gives 6 + k, the tune leg ratio * (0.5 + vt / 0.8).

.control
set num_threads=1
set ratio = 1.28
set tfrom = 55n
set tcheck = 75n
set tstop = 115n

* probe at code 4, tune 0
alterparam rng = 1
alterparam code = 4
alterparam vt = 0
reset
tran 20p $tcheck 0 40p
let ring = v($ringp) - v($ringn)
meas tran search_first when ring=0 rise=1 from=$tfrom
meas tran search_sixth when ring=0 rise=6 from=$tfrom
let fnow = 5 / (search_sixth - search_first)
let unow = 10 + 0.5 * $ratio
set f_last = "$&fnow"
set u_last = "$&unow"

* pick the code that leaves tune nearest its centre
let need = unow * $target / fnow
let code = floor(need - 6 - 0.5 * $ratio + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
let vt = 0.8 * ((need - 6 - code) / $ratio - 0.5)
if vt > 0.38
  let vt = 0.38
end
if vt < -0.38
  let vt = -0.38
end
set code_value = "$&code"
set vt_value = "$&vt"
destroy all

* runs that correct tune while they run, at most two
set done = 0
set left = 2
repeat 2
  if $done < 1
    let left = $left - 1
    set left = "$&left"
    set vt_run = $vt_value
    alterparam code = $code_value
    alterparam vt = $vt_value
    reset
    delete all
    stop when time = $tcheck
    tran 20p $tstop 0 40p
    let ring = v($ringp) - v($ringn)
    meas tran search_first when ring=0 rise=1 from=$tfrom
    meas tran search_sixth when ring=0 rise=6 from=$tfrom
    let fnow = 5 / (search_sixth - search_first)
    let unow = 6 + $code_value + $ratio * (0.5 + $vt_value / 0.8)

    * secant through the last two points, or proportional when they lie too close
    let slope = fnow / unow
    if abs(unow - $u_last) > 0.1
      let slope = (fnow - $f_last) / (unow - $u_last)
    end
    let unext = unow + ($target - fnow) / slope
    let code = $code_value
    let vt = 0.8 * ((unext - 6 - code) / $ratio - 0.5)
    set f_last = "$&fnow"
    set u_last = "$&unow"

    * step the code and start again when tune would leave its range
    let restart = 0
    if $left > 0
      if vt > 0.39
        if code < 7
          let code = code + 1
          let vt = vt - 0.8 / $ratio
          let restart = 1
        end
      end
      if vt < -0.39
        if code > 0
          let code = code - 1
          let vt = vt + 0.8 / $ratio
          let restart = 1
        end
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

    if restart > 0
      destroy all
    else
      * move tune with a 100 ps edge and run on
      let tnow = time[length(time) - 1]
      let tend = tnow + 100p
      let pa = 0.6 + $vt_run / 2
      let na = 0.6 - $vt_run / 2
      let pb = 0.6 + vt / 2
      let nb = 0.6 - vt / 2
      alter @vtunep[pwl] = [ 0 $&pa $&tnow $&pa $&tend $&pb 1 $&pb ]
      alter @vtunen[pwl] = [ 0 $&na $&tnow $&na $&tend $&nb 1 $&nb ]
      resume
      set done = 1
    end
  end
end
.endc
