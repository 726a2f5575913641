# expect: must be a mapping with one key 'issues'
cells: [DFFR]
