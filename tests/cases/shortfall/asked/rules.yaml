# A rule table reduced to three entries (values as in kitedge/rules/sky130.yaml): one that
# Magic confirms, one only sky130A_mr.drc confirms, one only sky130A.lydrc confirms.
grid: 0.005
dbu: 0.001
layers:
  li1:    {gds: [67, 20]}
  nsdm:   {gds: [93, 44]}
  npc:    {gds: [95, 20]}
  licon1: {gds: [66, 44]}
rules:
  li.width:         {value: 0.17, unit: um, rule: li.1,     kind: width,     layer: li1}
  nsdm.width:       {value: 0.38, unit: um, rule: nsd.1,    kind: width,     layer: nsdm, checker: klayout,
                     why: "Magic has no implant-layer width/spacing rule"}
  npc.enc_polycont: {value: 0.1,  unit: um, rule: licon.15, kind: enclosure, layer: npc, inner: licon1,
                     checker: lydrc, why: "Magic ignores drawn NPC on GDS input"}
