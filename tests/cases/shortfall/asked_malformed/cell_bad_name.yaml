# expect: issue 27: 'cells' entry 'nand2_x2' is not a cell name
issues:
  27: {title: t, cells: [NAND2_X2, nand2_x2]}
