# Damaged rule table: poly.width given twice. PyYAML's safe_load keeps the last one
# silently; both values are valid on their own (at or above the kit's poly.1a), so only
# the duplicate-key check can refuse the file.
grid: 0.005
dbu: 0.001
layers:
  poly:  {gds: [66, 20]}
rules:
  poly.width:  {value: 0.15, unit: um, rule: poly.1a, kind: width, layer: poly}
  poly.space:  {value: 0.21, unit: um, rule: poly.2,  kind: spacing, layer: poly}
  poly.width:  {value: 0.2,  unit: um, rule: poly.1a, kind: width, layer: poly}
