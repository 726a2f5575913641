# TAP (2 sites) as well tap and as end cap. OpenROAD places taps in a checkerboard:
# in one row they repeat every 2 * distance, alternate rows offset by distance.
# Row pitch 2 * 14.5 = 29.0 um <= 29.9 um (kitedge/template/template.yaml: tap_pitch,
# a gap of at most 63 sites); end caps bound the row ends.
tapcell \
  -distance 14.5 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
