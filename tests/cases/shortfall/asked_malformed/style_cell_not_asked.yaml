# expect: issue 26: style DSTB names DSTBS, not among the issue's cells
issues:
  26: {title: t, cells: [DSTB], styles: {DSTB: [DSTB, DSTBS]}}
