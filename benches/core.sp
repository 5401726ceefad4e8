CESRO ring core alone: node spacing near 433 MHz
.param vbus=0.47 vbp_drop=0.8 vbt_drop=0.03
.param ten=10n tedge=100p rsrc=1k rbus=3k rvbp=1k rvbt=5k
.include $ROOT/spice/cesro_core.spice

xcore p0 p1 p2 p3 n0 n1 n2 n3 vbp bus vbt g1 g2 g4 g1b g2b g4b hold vdd 0 cesro_core

* supply
vsupply vdd 0 {vdd}

* tail bias off until ten, as while en is low; the bus switch and the tune diode set the source resistances
vbus bus_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vbus})
rbus bus_src bus {rbus}
vvbt vbt_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vbus-vbt_drop})
rvbt vbt_src vbt {rvbt}

* load bias, set by the search below in place of the replica
vvbp vbp_src 0 {vdd-vbp_drop}
rvbp vbp_src vbp {rvbp}

* high band code 4: leg 4 on the bus, legs 1 and 2 off
vg1 g1_src 0 0
rg1 g1_src g1 {rsrc}
vg2 g2_src 0 0
rg2 g2_src g2 {rsrc}
vg4 g4_src 0 {vdd}
rg4 g4_src g4 {rsrc}
vg1b g1b_src 0 {vdd}
rg1b g1b_src g1b {rsrc}
vg2b g2b_src 0 {vdd}
rg2b g2b_src g2b {rsrc}
vg4b g4b_src 0 0
rg4b g4b_src g4b {rsrc}

* hold n0 down until ten
vhold hold_src 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0)
rhold hold_src hold {rsrc}

* converter input on every node: a MIM into an inverter that a resistor biases at its trip point; from
* ten to 20 ns later a switch shorts the gate to the output, as the converter does until en_d
vsettle settle_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {ten+20n} {vdd} {ten+20n+tedge} 0)
rsettle settle_src settle {rsrc}
vsettleb settle_b_src 0 pwl(0 {vdd} {ten} {vdd} {ten+tedge} 0 {ten+20n} 0 {ten+20n+tedge} {vdd})
rsettleb settle_b_src settle_b {rsrc}
.subckt converter_input node settle settle_b vdd vss
xc node gate cap_cmim w=8u l=8u m=1
xr gate first vss rhigh w=0.5u l=60u m=1 b=0
xm1 first gate vdd vdd sg13_lv_pmos w=12u l=0.4u ng=1 m=1
xm2 first gate vss vss sg13_lv_nmos w=3u l=0.4u ng=1 m=1
xm3 gate settle first vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm4 gate settle_b first vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm5 second first vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
xm6 second first vss vss sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1
.ends converter_input
xload_p0 p0 settle settle_b vdd 0 converter_input
xload_p1 p1 settle settle_b vdd 0 converter_input
xload_p2 p2 settle settle_b vdd 0 converter_input
xload_p3 p3 settle settle_b vdd 0 converter_input
xload_n0 n0 settle settle_b vdd 0 converter_input
xload_n1 n1 settle settle_b vdd 0 converter_input
xload_n2 n2 settle settle_b vdd 0 converter_input
xload_n3 n3 settle settle_b vdd 0 converter_input

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save p0 p1 p2 p3 n0 n1 n2 n3 vdd

* Set vbp for 433 MHz and the bus for a cell swing of 0.45 V, as the replica would. Three runs give
* the slopes, then Newton steps whose slopes each run corrects (Broyden), eight runs at most; the final
* run takes the best point tried.
set vbus_value = 0.48
set drop_value = 0.82
set step = 0.02
set done = 0
set runs = 0
set best = 1e9
repeat 8
  if $done < 1
    alterparam vbus = $vbus_value
    alterparam vbp_drop = $drop_value
    reset
    tran 20p 74n 0 20p
    meas tran ta when v(p0)=v(n0) rise=1 from=55n
    meas tran tb when v(p0)=v(n0) rise=5 from=55n
    meas tran top max v(p0) from=55n
    meas tran bottom min v(p0) from=55n
    let fnow = 4e-6 / (tb - ta)
    let swing = top - bottom
    echo search: vbus $vbus_value V, vbp drop $drop_value V gives $&fnow MHz, swing $&swing V
    let miss = abs(fnow - 433) / 433 + abs(swing - 0.45) / 0.45
    if miss < $best
      set best = "$&miss"
      set best_bus = $vbus_value
      set best_drop = $drop_value
    end
    if abs(fnow - 433) < 0.003 * 433
      if abs(swing - 0.45) < 0.01
        set done = 1
      end
    end
    if $runs = 0
      set f0 = "$&fnow"
      set s0 = "$&swing"
      let next_bus = $vbus_value + $step
      let next_drop = $drop_value
    end
    if $runs = 1
      set fb = "$&fnow"
      set sb = "$&swing"
      let next_bus = $vbus_value - $step
      let next_drop = $drop_value + $step
    end
    if $runs = 2
      let a = ($fb - $f0) / $step
      let b = (fnow - $f0) / $step
      let c = ($sb - $s0) / $step
      let d = (swing - $s0) / $step
      set f_last = $f0
      set s_last = $s0
      let next_bus = $vbus_value
      let next_drop = $drop_value - $step
    end
    if $runs > 2
      let dv = $vbus_value - $bus_last
      let dd = $drop_value - $drop_last
      let norm = dv * dv + dd * dd
      let rf = fnow - $f_last - $a * dv - $b * dd
      let rs = swing - $s_last - $c * dv - $d * dd
      let a = $a + rf * dv / norm
      let b = $b + rf * dd / norm
      let c = $c + rs * dv / norm
      let d = $d + rs * dd / norm
      set f_last = "$&fnow"
      set s_last = "$&swing"
      let next_bus = $vbus_value
      let next_drop = $drop_value
    end
    if $runs > 1
      set a = "$&a"
      set b = "$&b"
      set c = "$&c"
      set d = "$&d"
      set bus_last = "$&next_bus"
      set drop_last = "$&next_drop"
      let det = a * d - b * c
      let next_bus = next_bus + (d * (433 - $f_last) - b * (0.45 - $s_last)) / det
      let next_drop = next_drop + (a * (0.45 - $s_last) - c * (433 - $f_last)) / det
    end
    if next_bus > 0.75
      let next_bus = 0.75
    end
    if next_bus < 0.3
      let next_bus = 0.3
    end
    if next_drop > 1.0
      let next_drop = 1.0
    end
    if next_drop < 0.5
      let next_drop = 0.5
    end
    set vbus_value = "$&next_bus"
    set drop_value = "$&next_drop"
    let count = $runs + 1
    set runs = "$&count"
    destroy all
  end
end

* final run at the best bias found
set vbus_value = $best_bus
set drop_value = $best_drop
alterparam vbus = $vbus_value
alterparam vbp_drop = $drop_value
reset
tran 10p 90n 0 10p
let vbus = p0 * 0 + $vbus_value
let vbp = vdd - $drop_value
wrdata core.dat p0 p1 p2 p3 n0 n1 n2 n3 vdd vbus vbp
.endc
.end
