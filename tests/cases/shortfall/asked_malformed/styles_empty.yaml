# expect: issue 28: 'styles' must be a non-empty mapping
issues:
  28: {title: t, cells: [BRLATCH], styles: {}}
