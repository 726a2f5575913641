# expect: 'corners' entry 'slow_1v60' is not a kit-style Liberty corner
rows:
  - {id: a-corner, goal: g, measured: m, command: c, asked: issue 99, corners: [slow_1v60]}
