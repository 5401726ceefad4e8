* Core bias search
* The deck drives the bus from the PWL source vbus (vbt follows it) and vbp from the PWL source vvbp,
* both set by the parameters vbus and vbp_drop, and saves p0, n0 and vdd.

.control
* Set the bus and vbp for 433 MHz and a cell swing of 0.45 V, as the replica would, in one run: pause
* once the ring has settled, take a Newton step on both, move the sources and run on. The first step
* uses the slopes found at tt, and every later one corrects them from the last step (Broyden).
let target_f = 433
let target_s = 0.45
let bus_value = 0.476
let drop_value = 0.772
let f_bus = -2800
let f_drop = 2900
let s_bus = 7.7
let s_drop = -3.7
let settle_time = 12n
let window_time = 20n
alterparam vbus = $&bus_value
alterparam vbp_drop = $&drop_value
reset

* Stop on time > t, because time = t was seen to miss the pause; every later pause deletes the one
* before, which would hold at once, and the saves with it, which the running analysis keeps.
stop when time > 55n
tran 40p 400n 0 40p

let steps = 0
let done = 0
repeat 8
  if done < 1

    * wait, at most four times, until two windows of two periods agree within 0.2%; the 20 ns window
    * holds them down to about 250 MHz
    let settled = 0
    repeat 5
      if settled < 1
        let ring = v(p0) - v(n0)
        let tnow = time[length(time) - 1]
        let from = tnow - window_time
        meas tran core_first when ring=0 rise=1 from=$&from
        meas tran core_third when ring=0 rise=3 from=$&from
        meas tran core_fifth when ring=0 rise=5 from=$&from
        let fa = 2e-6 / (core_third - core_first)
        let fb = 2e-6 / (core_fifth - core_third)
        if abs(fa - fb) < 0.002 * fb
          let settled = 1
        else
          let tlater = tnow + 5n
          delete all
          stop when time > $&tlater
          resume
        end
      end
    end

    * frequency over four periods and swing of p0 over the last 8 ns
    let fnow = 4e-6 / (core_fifth - core_first)
    let from = tnow - 8n
    meas tran core_top max v(p0) from=$&from
    meas tran core_bottom min v(p0) from=$&from
    let snow = core_top - core_bottom
    echo search: vbus $&bus_value V, vbp drop $&drop_value V gives $&fnow MHz, swing $&snow V
    if abs(fnow - target_f) < 0.002 * target_f
      if abs(snow - target_s) < 0.005
        let done = 1
      end
    end
    if steps > 6
      let done = 1
    end

    if done < 1
      * correct the slopes from the last step
      if steps > 0
        let dv = bus_value - bus_last
        let dd = drop_value - drop_last
        let norm = dv * dv + dd * dd
        let rf = fnow - f_last - f_bus * dv - f_drop * dd
        let rs = snow - s_last - s_bus * dv - s_drop * dd
        let f_bus = f_bus + rf * dv / norm
        let f_drop = f_drop + rf * dd / norm
        let s_bus = s_bus + rs * dv / norm
        let s_drop = s_drop + rs * dd / norm
      end
      let bus_last = bus_value
      let drop_last = drop_value
      let f_last = fnow
      let s_last = snow

      * Newton step, at most 30 mV on the bus and 50 mV on the drop, inside 0.3 to 0.75 V and 0.5 to 1 V
      let det = f_bus * s_drop - f_drop * s_bus
      let dv = (s_drop * (target_f - fnow) - f_drop * (target_s - snow)) / det
      let dd = (f_bus * (target_s - snow) - s_bus * (target_f - fnow)) / det
      if abs(dv) > 0.03
        let dd = dd * 0.03 / abs(dv)
        let dv = dv * 0.03 / abs(dv)
      end
      if abs(dd) > 0.05
        let dv = dv * 0.05 / abs(dd)
        let dd = dd * 0.05 / abs(dd)
      end
      let bus_value = bus_value + dv
      let drop_value = drop_value + dd
      if bus_value > 0.75
        let bus_value = 0.75
      end
      if bus_value < 0.3
        let bus_value = 0.3
      end
      if drop_value > 1.0
        let drop_value = 1.0
      end
      if drop_value < 0.5
        let drop_value = 0.5
      end

      * Move both sources with a 100 ps edge and run on until the ring settles and a window has
      * passed. Each new waveform starts at the present value, because the source's past no longer
      * matters.
      let tedge = tnow + 100p
      let vbp_old = vdd[0] - drop_last
      let vbp_new = vdd[0] - drop_value
      alter @vbus[pwl] = [ 0 $&bus_last $&tnow $&bus_last $&tedge $&bus_value 1 $&bus_value ]
      alter @vvbp[pwl] = [ 0 $&vbp_old $&tnow $&vbp_old $&tedge $&vbp_new 1 $&vbp_new ]
      let tlater = tnow + settle_time + window_time
      delete all
      stop when time > $&tlater
      resume
      let steps = steps + 1
    end
  end
end

* Run one settling time more on the final bias, because the search stops on two-period windows and the
* post judges two windows of four periods
let tnow = time[length(time) - 1]
let tlater = tnow + settle_time
delete all
stop when time > $&tlater
resume
.endc
