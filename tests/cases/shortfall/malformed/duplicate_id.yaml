# expect: id 'twice' appears twice
rows:
  - {id: twice, goal: g, measured: m, command: c, asked: issue 99}
met:
  - {id: twice, goal: g, met: today}
