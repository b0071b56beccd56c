* Refuse a false operating point
* The bench sets rail_core to the gm stage's instance path (xdut.xcore, or xcore where it holds the
* core itself) and includes this after each analysis. res_xhigh_po's false solutions lie far
* outside the rails, so a point of the gm stage's tail, pair sources, NMOS tail or NMOS pair
* sources more than 0.1 V beyond them, over the whole run where it is a transient, voids the run.
* The bench saves those six nodes where it saves only some.
if $?rail_core = 0
  echo "error: the bench names no gm stage for the rail check"
  quit
end
let rail_top = vecmax(v(vdd)) + 0.1
let rail_bottom = -0.1
let rail_max = -1e9
let rail_min = 1e9
foreach node tail sourcep sourcen ntail nsourcep nsourcen
  * A node that cannot be read keeps this impossible value, which fails the check
  let rail_value = 1e9
  let rail_value = v({$rail_core}.$node)
  if vecmax(rail_value) > rail_max
    let rail_max = vecmax(rail_value)
  end
  if vecmin(rail_value) < rail_min
    let rail_min = vecmin(rail_value)
  end
end
if rail_max >= 1e9
  echo "error: the rail check could not read every checked node of $rail_core"
  quit
end
if rail_max > rail_top or rail_min < rail_bottom
  echo "error: the gm stage operating point lies outside the rails ($&rail_min V to $&rail_max V)"
  quit
end
