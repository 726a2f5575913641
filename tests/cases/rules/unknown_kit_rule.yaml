# Damaged rule table: poly.space names a kit rule that does not exist (poly.2z), so its
# value could not be compared with the kit's.
grid: 0.005
dbu: 0.001
layers:
  poly:  {gds: [66, 20]}
rules:
  poly.width:  {value: 0.15, unit: um, rule: poly.1a, kind: width, layer: poly}
  poly.space:  {value: 0.21, unit: um, rule: poly.2z, kind: spacing, layer: poly}
