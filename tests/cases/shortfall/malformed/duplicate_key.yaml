# expect: duplicate key 'goal'
rows:
  - id: one-figure
    goal: a goal
    goal: another goal
    measured: m
    command: c
    asked: issue 99
