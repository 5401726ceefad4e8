* CESRO frequency search
* The deck sets target (Hz), ringp and ringn (a ring node pair) and saves, the list of nodes that it
* saves, both ring nodes among them. Each run starts disabled and pauses once its ring frequency has
* settled. A run within 0.4% of the target, or the third, goes on to its measuring windows; any other
* run is dropped, and the next takes its code and tune from a secant through the last two measured
* points (from a frequency proportional to tail current after the first run). Tune is never moved in
* a running ring, because the replica loop is slow once en_d has risen. Currents are counted in tail
* units: code k gives 6 + k, the tune leg ratio * (0.5 + vt / 0.8).

.control
set num_threads=1
set ratio = 1.28
set tfirst = 57n
set textra = 15n
set tafter = 35n

* start at high band code 4, tune 0
alterparam rng = 1
set code_value = 4
set vt_value = 0
set done = 0
set run = 0
set f_last = 0
set u_last = 0
repeat 3
  if $done < 1
    let run = $run + 1
    set run = "$&run"
    alterparam code = $code_value
    alterparam vt = $vt_value
    reset

    * clear the last run's pauses, which also clears the save list
    delete all
    save $saves
    stop when time = $tfirst
    tran 20p 200n 0 40p

    * wait, at most four times, until two windows of three periods agree within 0.2%
    set settled = 0
    repeat 5
      if $settled < 1
        let ring = v($ringp) - v($ringn)
        let tnow = time[length(time) - 1]
        let from = tnow - 25n
        meas tran search_first when ring=0 rise=1 from=$&from
        meas tran search_fourth when ring=0 rise=4 from=$&from
        meas tran search_seventh when ring=0 rise=7 from=$&from
        let fa = 3 / (search_fourth - search_first)
        let fb = 3 / (search_seventh - search_fourth)
        if abs(fa - fb) < 0.002 * fb
          set settled = 1
        else
          let tlater = tnow + $textra
          stop when time = $&tlater
          resume
        end
      end
    end
    let fnow = 6 / (search_seventh - search_first)
    let unow = 6 + $code_value + $ratio * (0.5 + $vt_value / 0.8)

    * keep a run near the target, and the third whatever it gives
    if abs(fnow - $target) < 0.004 * $target
      set keep = 1
    else
      set keep = 0
    end
    if $run > 2
      set keep = 1
    end

    if $keep > 0
      * run on for the measuring windows and stop there
      let tend = tnow + $tafter
      stop when time = $&tend
      resume
      set done = 1
    else
      * aim by a secant, or in proportion to current when there is no second point
      let slope = fnow / unow
      if $run > 1
        if abs(unow - $u_last) > 0.1
          let slope = (fnow - $f_last) / (unow - $u_last)
        end
      end
      let unext = unow + ($target - fnow) / slope
      set f_last = "$&fnow"
      set u_last = "$&unow"

      * keep the code if its tune range reaches, else take the code that centres tune
      let code = $code_value
      let vt = 0.8 * ((unext - 6 - code) / $ratio - 0.5)
      if abs(vt) > 0.39
        let code = floor(unext - 6 - 0.5 * $ratio + 0.5)
        if code < 0
          let code = 0
        end
        if code > 7
          let code = 7
        end
        let vt = 0.8 * ((unext - 6 - code) / $ratio - 0.5)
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
end
.endc
