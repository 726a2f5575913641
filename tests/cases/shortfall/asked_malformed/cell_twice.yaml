# expect: issue 27: 'cells' names MUX2 twice
issues:
  27: {title: t, cells: [MUX2, MUX4, MUX2]}
