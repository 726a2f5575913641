# expect: issue 23: unknown key(s) figures
issues:
  23: {title: t, cells: [DFFR], figures: [gcd area]}
