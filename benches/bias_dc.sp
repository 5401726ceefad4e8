CESRO bias hold: the bus (the tail gates) against vbn_raw with en high, every code of both bands
.param code=0 rng=0 vt=0
.include $ROOT/spice/cesro_core.spice
.include $ROOT/spice/cesro_osc.spice
.include $ROOT/benches/osc_loads.spice
.include $ROOT/benches/harness_dc.spice

xdut vdd 0 iref en range code0 code1 code2 vtune_p vtune_n c0 c1 c2 c3 c4 c5 c6 c7 cesro_osc

.control
set num_threads=1
foreach rng 0 1
  foreach c 0 1 2 3 4 5 6 7
    * Set range and code on the bench sources, since alterparam needs a reset, which parses the
    * whole netlist again
    let rail = @vsupply[dc]
    let level = $rng * rail
    alter vrange dc = $&level
    let level = ($c - 2 * floor($c / 2)) * rail
    alter vcode0 dc = $&level
    let level = (floor($c / 2) - 2 * floor($c / 4)) * rail
    alter vcode1 dc = $&level
    let level = floor($c / 4) * rail
    alter vcode2 dc = $&level
    op
    let bus = v(xdut.bus)
    let vbn_raw = v(xdut.vbn_raw)
    echo "range $rng code $c bus $&bus vbn_raw $&vbn_raw" >> bias_dc.txt
    destroy all
  end
end
.endc
.end
