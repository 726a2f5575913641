# Damaged rule table: poly.width set below the kit's poly.1a (0.15 um). Every other
# check of the loader passes (on grid, unit, kind, layer), so only the comparison with
# kitedge/rules/kit_values.yaml can refuse it.
grid: 0.005
dbu: 0.001
layers:
  diff:  {gds: [65, 20]}
  poly:  {gds: [66, 20]}
rules:
  diff.width:  {value: 0.15, unit: um, rule: diff/tap.1, kind: width, layer: diff}
  poly.width:  {value: 0.14, unit: um, rule: poly.1a,    kind: width, layer: poly}
  poly.space:  {value: 0.21, unit: um, rule: poly.2,     kind: spacing, layer: poly}
