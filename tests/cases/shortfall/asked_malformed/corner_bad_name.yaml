# expect: issue 24: 'corners' entry 'ff_n40C_1.95V' is not a kit-style Liberty corner
issues:
  24: {title: t, corners: [ff_n40C_1.95V]}
