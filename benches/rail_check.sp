* Refuse a false operating point
* The bench sets tail, sourcep, sourcen, ntail, nsourcep and nsourcen to the gm stage's degenerated
* nodes before this runs, over the whole run where it is a transient. res_xhigh_po's false solutions
* lie far outside the rails, so any point more than 0.1 V beyond them voids the run.
let rail_top = vecmax(v(vdd)) + 0.1
let rail_bottom = -0.1
let rail_max = vecmax(tail)
let rail_min = vecmin(tail)
foreach node sourcep sourcen ntail nsourcep nsourcen
  if vecmax($node) > rail_max
    let rail_max = vecmax($node)
  end
  if vecmin($node) < rail_min
    let rail_min = vecmin($node)
  end
end
if rail_max > rail_top or rail_min < rail_bottom
  echo "error: the gm stage operating point lies outside the rails ($&rail_min V to $&rail_max V)"
  quit
end
