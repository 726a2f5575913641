# expect: 'measured' must be a non-empty string
rows:
  - id: some-figure
    goal: a goal
    command: make something
    asked: issue 99
