# expect: 'rows' must be a list
rows:
  id: a-figure
