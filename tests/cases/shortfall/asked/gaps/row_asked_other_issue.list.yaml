# expect: row 'newcell' names cell NEWCELL, asked by issue 91, but its 'asked' (issue 910)
# the row standing for NEWCELL names issue 910, not issue 91 that asks for it
rows:
  - {id: newcell, goal: NEWCELL with every view, measured: "not yet measured: not built", command: make views,
     asked: issue 910, cells: [NEWCELL]}
  - {id: slow-corner, goal: Liberty at ss_100C_1v60, measured: "not yet measured: no file", command: make views,
     asked: "issue 12, issue 92", corners: [ss_100C_1v60]}
  - {id: magic-nsdm-width, goal: nsdm.width confirmed by Magic, command: make rules, asked: issue 2,
     measured: "sky130A_mr.drc only; Magic cannot: Magic has no implant-layer width/spacing rule", rules: [nsdm.width]}
  - {id: magic-npc-enc-polycont, goal: npc.enc_polycont confirmed by Magic, command: make rules, asked: issue 2,
     measured: "sky130A.lydrc only; Magic cannot: Magic ignores drawn   NPC on GDS input", rules: [npc.enc_polycont]}
  - {id: a-figure, goal: a figure of issue 93, measured: "not yet measured: no bench", command: a bench, asked: issue 93}
met:
  - {id: invx1, goal: INV_X1 with every view, met: built, cells: [INV_X1]}
  - {id: typical-corner, goal: Liberty at tt_025C_1v80, met: built, corners: [tt_025C_1v80]}
