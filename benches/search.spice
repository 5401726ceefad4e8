* CESRO frequency search
* The deck sets target (Hz), ringp and ringn (a ring node pair), delayed (the en_d node) and saves, the
* list of nodes that it saves, these three and vdd among them. Every run starts disabled, because tune
* must not move in a running ring while the replica loop is slow after en_d. Currents are counted in
* tail units: code k gives 6 + k, the tune leg ratio * (0.5 + vt / 0.8).

.control
set num_threads=1
set ratio = 1.28
set offset = 2
set tfirst = 44n
set twait = 2n
set tstep = 1n
set tshortest = 1.4n
set tsettle = 6n
set tend = 107n

* start at high band code 4, tune 0
let rail = @vsupply[dc]
alter vrange dc = $&rail
set code_value = 4
set vt_value = 0
set done = 0
set run = 0
set f_last = 0
set u_last = 0
set code_last = -1
repeat 4
  if $done < 1
    let run = $run + 1
    set run = "$&run"
    * Set code and tune on the bench sources, since alterparam needs a reset, which parses the whole
    * netlist again
    let rail = @vsupply[dc]
    let setting = $code_value
    let level = (setting - 2 * floor(setting / 2)) * rail
    alter @vcode0[pwl] = [ 0 $&level 1 $&level ]
    let level = (floor(setting / 2) - 2 * floor(setting / 4)) * rail
    alter @vcode1[pwl] = [ 0 $&level 1 $&level ]
    let level = floor(setting / 4) * rail
    alter @vcode2[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 + $vt_value / 2
    alter @vtunep[pwl] = [ 0 $&level 1 $&level ]
    let level = 0.6 - $vt_value / 2
    alter @vtunen[pwl] = [ 0 $&level 1 $&level ]

    * clear the last run's pauses, which also clears the save list
    delete all
    save $saves
    stop when time > $tfirst
    tran 20p 200n 0 40p

    * Judge the ring on windows from 6 ns after en_d, where its frequency is flat within 0.1%, and wait
    * until two windows of two periods agree within 0.2%, moving them on by 1 ns when they disagree.
    * Count the rises before each measure, because signoff fails a bench on a measure that finds nothing.
    set settled = 0
    set enabled = 0
    let shift = 0
    repeat 40
      if $settled < 1
        let last = length(time) - 1
        let before = last - 1
        let tnow = time[last]
        let tlater = tnow + $twait
        if $enabled = 0
          if v($delayed)[last] > 0.5 * v(vdd)[last]
            let ready = v($delayed) - 0.5 * v(vdd)
            meas tran search_enabled when ready=0 rise=1
            set enabled = "$&search_enabled"
          end
        end
        if $enabled > 0
          let from = $enabled + $tsettle + shift
          let ring = v($ringp) - v($ringn)
          let above = ring gt 0
          let up = above[1,$&last] - above[0,$&before]
          * Count a rise only when the sample before it lies after from, and wait for one rise more
          * than the windows need, so that a rise on the edge of from is never counted
          let rises = mean((up gt 0.5) * (time[0,$&before] gt from)) * last
          if rises > 5.5
            meas tran search_first when ring=0 rise=1 from=$&from
            meas tran search_third when ring=0 rise=3 from=$&from
            meas tran search_fifth when ring=0 rise=5 from=$&from
            let fa = 2 / (search_third - search_first)
            let fb = 2 / (search_fifth - search_third)
            if abs(fa - fb) < 0.002 * fb
              set settled = 1
            else
              let shift = shift + $tstep
              let tlater = tnow + $tstep
            end
          else
            * step by the missing rises at the shortest period, so as not to pass the sixth
            let tlater = tnow + (6 - rises) * $tshortest
          end
        end
        if $settled < 1
          delete all
          stop when time > $&tlater
          resume
        end
      end
    end
    if $settled > 0
      let fnow = 4 / (search_fifth - search_first)
    else
      let fnow = 0
    end
    let unow = 6 + $code_value + $ratio * (0.5 + $vt_value / 0.8)
    echo search run $run: code $code_value vtune $vt_value V gives $&fnow Hz

    * Keep a run within 0.7% of the target, or the fourth whatever it gives. Its windows lie within
    * 0.13% of the frequency at the end of the run at every corner, which leaves the reader's 1%.
    if abs(fnow - $target) < 0.007 * $target
      set keep = 1
    else
      set keep = 0
    end
    if $run > 3
      set keep = 1
    end
    if $settled < 1
      set keep = 1
    end

    if $keep > 0
      * run on to 105 ns after en whatever the pause, because the converters' bias settles tens of ns
      * after the frequency
      delete all
      stop when time > $tend
      resume
      set done = 1
    else
      * Aim by a secant only between two runs at one code, because each code's unit legs carry their
      * own mismatch. Otherwise aim from this run alone, with the frequency in proportion to the
      * current above an offset.
      let slope = fnow / (unow - $offset)
      if $code_value = $code_last
        if abs(unow - $u_last) > 0.1
          let secant = (fnow - $f_last) / (unow - $u_last)
          if secant > 0
            let slope = secant
          end
        end
      end
      let unext = unow + ($target - fnow) / slope
      set f_last = "$&fnow"
      set u_last = "$&unow"
      set code_last = $code_value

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
