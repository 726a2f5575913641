# expect: duplicate key '26'
issues:
  26: {title: t, cells: [DSTB]}
  26: {title: t, cells: [DSTBS]}
