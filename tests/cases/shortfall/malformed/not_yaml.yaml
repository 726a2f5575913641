# expect: cannot read the shortfall list
rows: [ {id: a-figure, goal: g
