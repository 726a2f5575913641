# expect: issue twenty-three: the key must be an issue number
issues:
  twenty-three: {title: t, cells: [DFFR]}
