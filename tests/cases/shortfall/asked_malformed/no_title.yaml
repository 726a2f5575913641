# expect: issue 23: 'title' must be a non-empty string
issues:
  23: {cells: [DFFR]}
