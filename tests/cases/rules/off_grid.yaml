# Kitedge design-rule table for SKY130 (sky130A). The ONE source of numbers.
# Every generator reads its dimensions from here (or from the template, which
# itself is derived from here). All lengths in um, areas in um2.
# Each rule names the kit rule it encodes; `make rules` confirms every entry
# with a Magic drc(full) run: clean when drawn at the value, flagged one grid
# step into violation.
#
# kind:    width     min width of `layer`
#          spacing   min spacing between shapes of `layer` (or `layer` to `other`)
#          enclosure min enclosure of `inner` by `layer`
#          extension min extension of `layer` beyond `other` (e.g. poly endcap)
#          area      min area of `layer` (um2)
#          exact     exact size of a cut (`layer`)
units: {length: um, area: um2}
grid: 0.005          # manufacturing grid (um)
dbu: 0.001           # layout database unit (um)

layers:              # kit name: GDS [layer, datatype]
  nwell:       {gds: [64, 20]}
  nwell_pin:   {gds: [64, 16]}
  nwell_label: {gds: [64, 59]}   # pwell.label in the kit also uses 64/59
  pwell_pin:   {gds: [122, 16]}
  diff:        {gds: [65, 20]}
  tap:         {gds: [65, 44]}
  poly:        {gds: [66, 20]}
  licon1:      {gds: [66, 44]}
  npc:         {gds: [95, 20]}
  nsdm:        {gds: [93, 44]}
  psdm:        {gds: [94, 20]}
  hvtp:        {gds: [78, 44]}
  li1:         {gds: [67, 20]}
  li1_label:   {gds: [67, 5]}
  li1_pin:     {gds: [67, 16]}
  mcon:        {gds: [67, 44]}
  met1:        {gds: [68, 20]}
  met1_label:  {gds: [68, 5]}
  met1_pin:    {gds: [68, 16]}
  via:         {gds: [68, 44]}
  met2:        {gds: [69, 20]}
  met2_label:  {gds: [69, 5]}
  met2_pin:    {gds: [69, 16]}
  via2:        {gds: [69, 44]}
  met3:        {gds: [70, 20]}
  via3:        {gds: [70, 44]}
  met4:        {gds: [71, 20]}
  via4:        {gds: [71, 44]}
  met5:        {gds: [72, 20]}
  stdcell:     {gds: [81, 4]}    # areaid.standardc
  prboundary:  {gds: [235, 4]}

rules:
  # ---- nwell
  nwell.width:        {value: 0.84,  unit: um,  rule: nwell.1,   kind: width,     layer: nwell}
  nwell.space:        {value: 1.27,  unit: um,  rule: nwell.2a,  kind: spacing,   layer: nwell}
  nwell.enc_pdiff:    {value: 0.18,  unit: um,  rule: diff/tap.8, kind: enclosure, layer: nwell, inner: diff}
  nwell.enc_ntap:     {value: 0.18,  unit: um,  rule: diff/tap.10, kind: enclosure, layer: nwell, inner: tap}
  nwell.space_ndiff:  {value: 0.34,  unit: um,  rule: diff/tap.9, kind: spacing,   layer: nwell, other: diff}
  nwell.space_ptap:   {value: 0.13,  unit: um,  rule: diff/tap.11, kind: spacing,  layer: nwell, other: tap}
  # ---- diffusion and tap
  diff.width:         {value: 0.15,  unit: um,  rule: diff/tap.1, kind: width,    layer: diff}
  diff.space:         {value: 0.27,  unit: um,  rule: diff/tap.3, kind: spacing,  layer: diff}
  tap.width:          {value: 0.15,  unit: um,  rule: diff/tap.1, kind: width,    layer: tap}
  # non-butting tap to diff is diff/tap.3 (0.27); 0.13 is diff/tap.7 (butting edge) - Magic flags 0.13
  tap.space_diff:     {value: 0.27,  unit: um,  rule: diff/tap.3, kind: spacing,  layer: tap, other: diff}
  fet.w_min:          {value: 0.42,  unit: um,  rule: diff/tap.2, kind: device,   layer: diff}
  # inside areaid.standardc Magic reads special_nfet_01v8 and checks 0.36 ("Transistor in standard cell width")
  fet.w_min_stdcell:  {value: 0.36,  unit: um,  rule: diff/tap.2, kind: device, layer: diff, stdcell: true}
  # ---- poly
  poly.width:         {value: 0.15,  unit: um,  rule: poly.1a,   kind: width,     layer: poly}
  poly.space:         {value: 0.212,  unit: um,  rule: poly.2,    kind: spacing,   layer: poly}
  poly.space_diff:    {value: 0.075, unit: um,  rule: poly.4,    kind: spacing,   layer: poly, other: diff}
  poly.space_tap:     {value: 0.055, unit: um,  rule: poly.5,    kind: spacing,   layer: poly, other: tap}
  poly.diff_ext:      {value: 0.25,  unit: um,  rule: poly.7,    kind: extension, layer: diff, other: poly}
  poly.endcap:        {value: 0.13,  unit: um,  rule: poly.8,    kind: extension, layer: poly, other: diff}
  # ---- licon1
  licon.size:         {value: 0.17,  unit: um,  rule: licon.1,   kind: exact,     layer: licon1}
  licon.space:        {value: 0.17,  unit: um,  rule: licon.2,   kind: spacing,   layer: licon1}
  licon.enc_diff:     {value: 0.04,  unit: um,  rule: licon.5a,  kind: enclosure, layer: diff, inner: licon1}
  licon.enc_diff_end: {value: 0.06,  unit: um,  rule: licon.5c,  kind: enclosure, layer: diff, inner: licon1}
  licon.enc_tap:      {value: 0.12,  unit: um,  rule: licon.7,   kind: enclosure, layer: tap,  inner: licon1}
  licon.enc_poly:     {value: 0.05,  unit: um,  rule: licon.8,   kind: enclosure, layer: poly, inner: licon1}
  licon.enc_poly_end: {value: 0.08,  unit: um,  rule: licon.8a,  kind: enclosure, layer: poly, inner: licon1}
  licon.space_gate:   {value: 0.055, unit: um,  rule: licon.11,  kind: spacing,   layer: licon1, other: poly}
  licon.poly_space_diff: {value: 0.19, unit: um, rule: licon.14, kind: spacing,   layer: licon1, other: diff}
  npc.enc_polycont:   {value: 0.1,   unit: um,  rule: licon.15,  kind: enclosure, layer: npc,  inner: licon1}
  # ---- implants
  nsdm.width:         {value: 0.38,  unit: um,  rule: nsd.1,     kind: width,     layer: nsdm}
  nsdm.space:         {value: 0.38,  unit: um,  rule: nsd.2,     kind: spacing,   layer: nsdm}
  nsdm.enc_diff:      {value: 0.125, unit: um,  rule: nsd.5a,    kind: enclosure, layer: nsdm, inner: diff}
  psdm.width:         {value: 0.38,  unit: um,  rule: psd.1,     kind: width,     layer: psdm}
  psdm.space:         {value: 0.38,  unit: um,  rule: psd.2,     kind: spacing,   layer: psdm}
  psdm.enc_diff:      {value: 0.125, unit: um,  rule: psd.5a,    kind: enclosure, layer: psdm, inner: diff}
  hvtp.width:         {value: 0.38,  unit: um,  rule: hvtp.1,    kind: width,     layer: hvtp}
  hvtp.space:         {value: 0.38,  unit: um,  rule: hvtp.2,    kind: spacing,   layer: hvtp}
  hvtp.enc_gate:      {value: 0.18,  unit: um,  rule: hvtp.4,    kind: enclosure, layer: hvtp, inner: gate}
  # ---- li1
  li.width:           {value: 0.17,  unit: um,  rule: li.1,      kind: width,     layer: li1}
  li.space:           {value: 0.17,  unit: um,  rule: li.3,      kind: spacing,   layer: li1}
  # li.c1/li.c2 (0.14) apply only in areaid.core (81/2, SRAM): inside areaid.standardc (81/4)
  # Magic and the KLayout deck both apply li.1/li.3 (0.17); 0.14 is flagged there.
  li.width_core:      {value: 0.17,  unit: um,  rule: li.1,      kind: width,     layer: li1, stdcell: true}
  li.space_core:      {value: 0.17,  unit: um,  rule: li.3,      kind: spacing,   layer: li1, stdcell: true}
  li.enc_licon_end:   {value: 0.08,  unit: um,  rule: li.5,      kind: enclosure, layer: li1, inner: licon1}
  li.area:            {value: 0.0561, unit: um2, rule: li.6,     kind: area,      layer: li1}
  # ---- mcon / met1
  mcon.size:          {value: 0.17,  unit: um,  rule: ct.1,      kind: exact,     layer: mcon, magic: mcon.1}
  mcon.space:         {value: 0.19,  unit: um,  rule: ct.2,      kind: spacing,   layer: mcon, magic: mcon.2}
  met1.width:         {value: 0.14,  unit: um,  rule: met1.1,    kind: width,     layer: met1}
  met1.space:         {value: 0.14,  unit: um,  rule: met1.2,    kind: spacing,   layer: met1}
  met1.enc_mcon:      {value: 0.03,  unit: um,  rule: met1.4,    kind: enclosure, layer: met1, inner: mcon}
  met1.enc_mcon_end:  {value: 0.06,  unit: um,  rule: met1.5,    kind: enclosure, layer: met1, inner: mcon}
  met1.area:          {value: 0.083, unit: um2, rule: met1.6,    kind: area,      layer: met1}
  # ---- via / met2
  via.size:           {value: 0.15,  unit: um,  rule: via.1a,    kind: exact,     layer: via}
  via.space:          {value: 0.17,  unit: um,  rule: via.2,     kind: spacing,   layer: via}
  via.enc_met1:       {value: 0.055, unit: um,  rule: via.4a,    kind: enclosure, layer: met1, inner: via}
  via.enc_met1_end:   {value: 0.085, unit: um,  rule: via.5a,    kind: enclosure, layer: met1, inner: via}
  met2.width:         {value: 0.14,  unit: um,  rule: met2.1,    kind: width,     layer: met2}
  met2.space:         {value: 0.14,  unit: um,  rule: met2.2,    kind: spacing,   layer: met2}
  met2.enc_via:       {value: 0.055, unit: um,  rule: met2.4,    kind: enclosure, layer: met2, inner: via}
  met2.enc_via_end:   {value: 0.085, unit: um,  rule: met2.5,    kind: enclosure, layer: met2, inner: via}
  met2.area:          {value: 0.0676, unit: um2, rule: met2.6,   kind: area,      layer: met2}
  # ---- via2 / met3
  via2.size:          {value: 0.2,   unit: um,  rule: via2.1a,   kind: exact,     layer: via2}
  via2.space:         {value: 0.2,   unit: um,  rule: via2.2,    kind: spacing,   layer: via2}
  via2.enc_met2:      {value: 0.04,  unit: um,  rule: via2.4,    kind: enclosure, layer: met2, inner: via2}
  via2.enc_met2_end:  {value: 0.085, unit: um,  rule: via2.4a,   kind: enclosure, layer: met2, inner: via2}
  met3.width:         {value: 0.3,   unit: um,  rule: met3.1,    kind: width,     layer: met3}
  met3.space:         {value: 0.3,   unit: um,  rule: met3.2,    kind: spacing,   layer: met3}
  met3.enc_via2:      {value: 0.065, unit: um,  rule: met3.4,    kind: enclosure, layer: met3, inner: via2}
  met3.area:          {value: 0.24,  unit: um2, rule: met3.6,    kind: area,      layer: met3}
  # ---- via3 / met4
  via3.size:          {value: 0.2,   unit: um,  rule: via3.1,    kind: exact,     layer: via3}
  via3.space:         {value: 0.2,   unit: um,  rule: via3.2,    kind: spacing,   layer: via3}
  via3.enc_met3:      {value: 0.06,  unit: um,  rule: via3.4,    kind: enclosure, layer: met3, inner: via3}
  via3.enc_met3_end:  {value: 0.09,  unit: um,  rule: via3.5,    kind: enclosure, layer: met3, inner: via3}
  met4.width:         {value: 0.3,   unit: um,  rule: met4.1,    kind: width,     layer: met4}
  met4.space:         {value: 0.3,   unit: um,  rule: met4.2,    kind: spacing,   layer: met4}
  met4.enc_via3:      {value: 0.065, unit: um,  rule: met4.3,    kind: enclosure, layer: met4, inner: via3}
  met4.area:          {value: 0.24,  unit: um2, rule: met4.4a,   kind: area,      layer: met4}
  # ---- via4 / met5
  via4.size:          {value: 0.8,   unit: um,  rule: via4.1,    kind: exact,     layer: via4}
  via4.space:         {value: 0.8,   unit: um,  rule: via4.2,    kind: spacing,   layer: via4}
  via4.enc_met4:      {value: 0.19,  unit: um,  rule: via4.4,    kind: enclosure, layer: met4, inner: via4}
  met5.width:         {value: 1.6,   unit: um,  rule: met5.1,    kind: width,     layer: met5}
  met5.space:         {value: 1.6,   unit: um,  rule: met5.2,    kind: spacing,   layer: met5}
  met5.enc_via4:      {value: 0.31,  unit: um,  rule: met5.3,    kind: enclosure, layer: met5, inner: via4}
  met5.area:          {value: 4.0,   unit: um2, rule: met5.4,    kind: area,      layer: met5}
  # ---- primitives (appended by the primitives generator work)
  licon.poly_space_pdiff: {value: 0.235, unit: um, rule: licon.9 + psd.5a, kind: spacing, layer: licon1, other: diff, magic: licon.9, well: nwell}
  nsdm.enc_tap:       {value: 0.125, unit: um,  rule: nsd.5b,    kind: enclosure, layer: nsdm, inner: tap}
  psdm.enc_tap:       {value: 0.125, unit: um,  rule: psd.5b,    kind: enclosure, layer: psdm, inner: tap}
  npc.width:          {value: 0.27,  unit: um,  rule: npc.1,     kind: width,     layer: npc}
  npc.space:          {value: 0.27,  unit: um,  rule: npc.2,     kind: spacing,   layer: npc}
  difftap.space:      {value: 0.27,  unit: um,  rule: difftap.3 (KLayout deck, diff to tap not butting), kind: spacing, layer: diff, other: tap, magic: diff/tap.3}
