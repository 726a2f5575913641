# Rule table confirmation (`make rules`)

87 entries. Confirmed both ways (clean at the value, flagged one grid step into violation: 0.005 um; area: long side one step shorter):

- by Magic drc(full) (checker magic, the default): 76/76
- by the kit KLayout deck sky130A_mr.drc only, because Magic has no check for them (checker klayout): 9/9
- by the kit's older deck sky130A.lydrc (FEOL switched on in a run-time copy in build/klayout/), because neither Magic nor sky130A_mr.drc checks them (checker lydrc): 2/2
- by no deck (checker none): 0 entries, listed in the next section
- failing (test failures): 0

Patterns: build/rules/patterns.gds (one cell per pattern), machine-readable result: build/rules/results.json.

## Not confirmable by either deck

Entries with `checker: none` would be listed here: **such numbers are NOT confirmed by any DRC deck.** They are real kit rules that generators read, so they stay in the table with `checker: none`. tests/test_rules.py asserts for each that neither Magic nor the KLayout deck flags the one-step-under pattern (any new error at all), so the test fails -- and the entry must move to a checker -- as soon as a deck starts checking it.

- none left in the table: every entry is confirmed by a deck (Magic, sky130A_mr.drc or sky130A.lydrc).
- *nwell.space_ptap* (diff/tap.11, 0.13 um): removed from the table: no generator reads it, and no deck can confirm it. Magic's GDS reader paints pwell over TAP-not-in-NWELL grown by 0.13 (cifinput `layer pwell TAP,DIFF ... grow 130`), which cuts back any nwell closer than 0.13 to a p-tap, so its 'P-tap spacing to N-well (diff/tap.11)' check can never fire from GDS (a 0.05 um gap was clean); sky130A_mr.drc has no difftap.11 (only the kit's older sky130A.lydrc has it at 0.13; it could now be confirmed there, but nothing reads it).

## Confirmed by KLayout only (Magic cannot confirm these)

Magic has no check for these entries; the kit deck (feol, beol, offgrid) confirms them both ways: its category is absent at the value and present one step under.

- nsdm.width (nsd.1, 0.38 um): KLayout `nsdm.2` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no implant-layer width/spacing rule (NSDM/PSDM are not Magic layers: its GDS reader folds them into diff/tap types).
- nsdm.space (nsd.2, 0.38 um): KLayout `nsdm.1` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no implant-layer width/spacing rule (NSDM/PSDM are not Magic layers: its GDS reader folds them into diff/tap types).
- psdm.width (psd.1, 0.38 um): KLayout `psdm.2` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no implant-layer width/spacing rule (NSDM/PSDM are not Magic layers: its GDS reader folds them into diff/tap types).
- psdm.space (psd.2, 0.38 um): KLayout `psdm.1` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no implant-layer width/spacing rule (NSDM/PSDM are not Magic layers: its GDS reader folds them into diff/tap types).
- hvtp.width (hvtp.1, 0.38 um): KLayout `hvtp.1` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no HVTP width/spacing rule (HVTP only turns pfet into pfethvt on GDS input).
- hvtp.space (hvtp.2, 0.38 um): KLayout `hvtp.2` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no HVTP width/spacing rule (HVTP only turns pfet into pfethvt on GDS input).
- via4.enc_met4 (via4.4, 0.19 um): KLayout `via4.4` clean@v yes, flagged@v-step yes. Magic cannot: Magic's GDS reader makes its via4 contact from VIA4 grown by 0.19 whatever MET4 encloses, so the met4 enclosure is never checked.
- npc.width (npc.1, 0.27 um): KLayout `npc.1` clean@v yes, flagged@v-step yes. Magic cannot: Magic ignores drawn NPC on GDS input (its GDS writer generates it), so it has no NPC width/spacing rule.
- npc.space (npc.2, 0.27 um): KLayout `npc.2` clean@v yes, flagged@v-step yes. Magic cannot: Magic ignores drawn NPC on GDS input (its GDS writer generates it), so it has no NPC width/spacing rule.

## Confirmed by sky130A.lydrc only (neither Magic nor sky130A_mr.drc checks these)

The kit's older KLayout deck has these FEOL rules; its `FEOL = false` is hard-coded, so kitedge.checks.klayout_deck runs a copy in build/klayout/ with only that line switched on.

- npc.enc_polycont (licon.15, 0.1 um): sky130A.lydrc `licon.15` clean@v yes, flagged@v-step yes. Why not Magic / sky130A_mr.drc: Magic ignores drawn NPC on GDS input (its GDS writer generates NPC around poly contacts); the kit deck sky130A_mr.drc has no licon.15; the kit's older sky130A.lydrc has it (npc enclosing poly licon 0.1), FEOL on.
- hvtp.enc_gate (hvtp.3, 0.18 um): sky130A.lydrc `hvtp.3` clean@v yes, flagged@v-step yes. Why not Magic / sky130A_mr.drc: Magic only checks hvt-pfet to normal pfet spacing 0.36 (its 'hvtp.4' = hvtp.3 + hvtp.4), not the HVTP enclosure of the gate; the kit deck sky130A_mr.drc has only hvtp.1/hvtp.2; the kit's older sky130A.lydrc has hvtp.3, FEOL on.

## Butted-junction patterns (nsd/psd.5a/5b)

Magic encodes the implant enclosures nsd.5a/5b and psd.5a/5b (0.125) as edge checks between a diff and an opposite-type tap ('P-Diffusion to N-tap spacing < 0.125um across butted junction (nsd.5a)', ...). nsdm.enc_diff, nsdm.enc_tap, psdm.enc_diff, psdm.enc_tap use that pattern (`pattern: butted_junction`): a contacted tap with the diff `v` above it, each implant enclosing its own object, meeting half-way. A non-butting diff-tap gap below 0.27 also violates diff/tap.3, so the at-value pattern shows diff/tap.3 (Magic) and difftap.3 (KLayout) -- declared in the entry's `at_also`; the tests allow nothing else at the value.

## All entries

Columns: *checker* = who must confirm it; *Magic clean@v* = no why text naming the rule at the value; *other@v* = any other Magic error of the at-value pattern (tap/latch-up rules nwell.4, LU.2, LU.3 are listed separately as context: a lone pattern has no taps); *KLayout clean@v* = the kit deck reports nothing at all in the at-value pattern; *KLayout flagged* = the under pattern shows a deck category the at-value pattern does not.

| entry | value | kit rule (Magic name) | checker | confirmed | Magic clean@v | Magic flagged@v-step (text) | other Magic errors @v | KLayout clean@v | KLayout flagged (category) | notes |
|---|---|---|---|---|---|---|---|---|---|---|
| nwell.width | 0.84 um | nwell.1 | magic | Magic | yes | yes N-well width < 0.84um (nwell.1) | - | yes | yes nwell.1 |  |
| nwell.space | 1.27 um | nwell.2a | magic | Magic | yes | yes N-well spacing < 1.27um (nwell.2a) | - | yes | yes nwell.2a |  |
| nwell.enc_pdiff | 0.18 um | diff/tap.8 | magic | Magic | yes | yes N-well overlap of P-Diffusion < 0.18um (diff/tap.8) | - / context: LU.3, nwell.4 | yes | **no**  | KLayout does not flag the under pattern |
| nwell.enc_ntap | 0.18 um | diff/tap.10 | magic | Magic | yes | yes N-well overlap of N-tap < 0.18um (diff/tap.10) | - | yes | **no**  | KLayout does not flag the under pattern |
| nwell.space_ndiff | 0.34 um | diff/tap.9 | magic | Magic | yes | yes N-Diffusion spacing to N-well < 0.34um (diff/tap.9) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| diff.width | 0.15 um | diff/tap.1 | magic | Magic | yes | yes Diffusion width < 0.15um (diff/tap.1) | - / context: LU.2 | yes | yes difftap.1_a |  |
| diff.space | 0.27 um | diff/tap.3 | magic | Magic | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - / context: LU.2 | yes | yes difftap.3 |  |
| tap.width | 0.15 um | diff/tap.1 | magic | Magic | yes | yes Diffusion width < 0.15um (diff/tap.1) | - | yes | yes difftap.1_c |  |
| tap.space_diff | 0.27 um | diff/tap.3 | magic | Magic | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - | yes | yes difftap.3 |  |
| fet.w_min | 0.42 um | diff/tap.2 | magic | Magic | yes | yes Transistor width < 0.42um (diff/tap.2) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| fet.w_min_stdcell | 0.36 um | diff/tap.2 | magic | Magic | yes | yes Transistor in standard cell width < 0.36um (diff/tap.2) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| poly.width | 0.15 um | poly.1a | magic | Magic | yes | yes poly width < 0.15um (poly.1a) | - | yes | yes poly.1a |  |
| poly.space | 0.21 um | poly.2 | magic | Magic | yes | yes poly spacing < 0.21um (poly.2) | - | yes | yes poly.2 |  |
| poly.space_diff | 0.075 um | poly.4 | magic | Magic | yes | yes poly spacing to Diffusion < 0.075um (poly.4) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| poly.space_tap | 0.055 um | poly.5 | magic | Magic | yes | yes poly spacing to diffusion tap < 0.055um (poly.5) | - | yes | **no**  | KLayout does not flag the under pattern |
| poly.diff_ext | 0.25 um | poly.7 | magic | Magic | yes | yes N-Diffusion overhang of nFET < 0.25um (poly.7) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| poly.endcap | 0.13 um | poly.8 | magic | Magic | yes | yes poly overhang of transistor < 0.13um (poly.8) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| licon.size | 0.17 um | licon.1 | magic | Magic | yes | yes N-diffusion contact width < 0.17um (licon.1) | - / context: LU.2 | yes | yes licon.3 |  |
| licon.space | 0.17 um | licon.2 | magic | Magic | yes | yes Diffusion contact spacing < 0.17um (licon.2) | - / context: LU.2 | yes | yes licon.2 |  |
| licon.enc_diff | 0.04 um | licon.5a | magic | Magic | yes | yes N-diffusion overlap of N-diffusion contact < 0.04um (licon.5a) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| licon.enc_diff_end | 0.06 um | licon.5c | magic | Magic | yes | yes N-diffusion overlap of N-diffusion contact < 0.06um in one direction (licon.5c) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| licon.enc_tap | 0.12 um | licon.7 | magic | Magic | yes | yes P-tap overlap of P-tap contact < 0.12um in one direction (licon.7) | - | yes | **no**  | KLayout does not flag the under pattern |
| licon.enc_poly | 0.05 um | licon.8 | magic | Magic | yes | yes poly overlap of poly contact < 0.05um (licon.8) | - | yes | **no**  | KLayout does not flag the under pattern |
| licon.enc_poly_end | 0.08 um | licon.8a | magic | Magic | yes | yes poly overlap of poly contact < 0.08um in one direction (licon.8a) | - | yes | **no**  | KLayout does not flag the under pattern |
| licon.space_gate | 0.055 um | licon.11 | magic | Magic | yes | yes Diffusion contact to gate < 0.055um (licon.11) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| licon.poly_space_diff | 0.19 um | licon.14 | magic | Magic | yes | yes poly contact spacing to diffusion < 0.19um (licon.14) | - / context: LU.2 | yes | **no**  | KLayout does not flag the under pattern |
| npc.enc_polycont | 0.1 um | licon.15 | lydrc | lydrc | yes | **no**  | - | yes | **no**  |  |
| nsdm.width | 0.38 um | nsd.1 | klayout | KLayout | yes | **no**  | - | yes | yes nsdm.2 |  |
| nsdm.space | 0.38 um | nsd.2 | klayout | KLayout | yes | **no**  | - | yes | yes nsdm.1 |  |
| nsdm.enc_diff | 0.125 um | nsd.5a | magic | Magic | yes | yes P-Diffusion to N-tap spacing < 0.125um across butted junction (nsd.5a) | Diffusion spacing < 0.27um (diff/tap.3) | **no** | **no**  | expected at value: diff/tap.3, difftap.3; pattern butted_junction; KLayout does not flag the under pattern |
| psdm.width | 0.38 um | psd.1 | klayout | KLayout | yes | **no**  | - | yes | yes psdm.2 |  |
| psdm.space | 0.38 um | psd.2 | klayout | KLayout | yes | **no**  | - | yes | yes psdm.1 |  |
| psdm.enc_diff | 0.125 um | psd.5a | magic | Magic | yes | yes N-Diffusion to P-tap spacing < 0.125um across butted junction (psd.5a) | Diffusion spacing < 0.27um (diff/tap.3) | **no** | **no**  | expected at value: diff/tap.3, difftap.3; pattern butted_junction; KLayout does not flag the under pattern |
| hvtp.width | 0.38 um | hvtp.1 | klayout | KLayout | yes | **no**  | - | yes | yes hvtp.1 |  |
| hvtp.space | 0.38 um | hvtp.2 | klayout | KLayout | yes | **no**  | - | yes | yes hvtp.2 |  |
| hvtp.enc_gate | 0.18 um | hvtp.3 | lydrc | lydrc | yes | **no**  | - / context: LU.3, nwell.4 | yes | **no**  |  |
| li.width | 0.17 um | li.1 | magic | Magic | yes | yes Local interconnect width < 0.17um (li.1) | - | yes | yes li.1 |  |
| li.space | 0.17 um | li.3 | magic | Magic | yes | yes Local interconnect spacing < 0.17um (li.3) | - | yes | yes li.3 |  |
| li.width_core | 0.17 um | li.1 | magic | Magic | yes | yes Local interconnect width < 0.17um (li.1) | - | yes | yes li.1 |  |
| li.space_core | 0.17 um | li.3 | magic | Magic | yes | yes Local interconnect spacing < 0.17um (li.3) | - | yes | yes li.3 |  |
| li.enc_licon_end | 0.08 um | li.5 | magic | Magic | yes | yes Local interconnect overlap of diffusion contact < 0.08um in one direction (li.5) | - / context: LU.2 | yes | yes li.5 |  |
| li.area | 0.0561 um2 | li.6 | magic | Magic | yes | yes Local interconnect minimum area < 0.0561um^2 (li.6) | - | yes | yes li.6 |  |
| mcon.size | 0.17 um | ct.1 (mcon.1) | magic | Magic | yes | yes mcon.width < 0.17um (mcon.1) | - | yes | yes ct.1_a |  |
| mcon.space | 0.19 um | ct.2 (mcon.2) | magic | Magic | yes | yes mcon.spacing < 0.19um (mcon.2) | - | yes | yes ct.2 |  |
| met1.width | 0.14 um | met1.1 | magic | Magic | yes | yes Metal1 width < 0.14um (met1.1) | - | yes | yes m1.1 |  |
| met1.space | 0.14 um | met1.2 | magic | Magic | yes | yes Metal1 spacing < 0.14um (met1.2) | - | yes | yes m1.2 |  |
| met1.enc_mcon | 0.03 um | met1.4 | magic | Magic | yes | yes Metal1 overlap of local interconnect contact < 0.03um (met1.4) | - | yes | yes 791_m1.4 |  |
| met1.enc_mcon_end | 0.06 um | met1.5 | magic | Magic | yes | yes Metal1 overlap of local interconnect contact < 0.06um in one direction (met1.5) | - | yes | yes m1.5 |  |
| met1.area | 0.083 um2 | met1.6 | magic | Magic | yes | yes Metal1 minimum area < 0.083um^2 (met1.6) | - | yes | yes m1.6 |  |
| via.size | 0.15 um | via.1a | magic | Magic | yes | yes Via1 width < 0.26um (via.1a + 2 * via.4a) | - | yes | yes via.1a_a |  |
| via.space | 0.17 um | via.2 | magic | Magic | yes | yes Via1 spacing < 0.06um (via.2 - 2 * via.4a) | - | yes | yes via.2 |  |
| via.enc_met1 | 0.055 um | via.4a | magic | Magic | yes | yes Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | - | yes | yes via.4a |  |
| via.enc_met1_end | 0.085 um | via.5a | magic | Magic | yes | yes Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | - | yes | yes via.5a |  |
| met2.width | 0.14 um | met2.1 | magic | Magic | yes | yes Metal2 width < 0.14um (met2.1) | - | yes | yes m2.1 |  |
| met2.space | 0.14 um | met2.2 | magic | Magic | yes | yes Metal2 spacing < 0.14um (met2.2) | - | yes | yes m2.2 |  |
| met2.enc_via | 0.055 um | met2.4 | magic | Magic | yes | yes Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | - | yes | yes m2.4 |  |
| met2.enc_via_end | 0.085 um | met2.5 | magic | Magic | yes | yes Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | - | yes | yes m2.5 |  |
| met2.area | 0.0676 um2 | met2.6 | magic | Magic | yes | yes Metal2 minimum area < 0.0676um^2 (met2.6) | - | yes | yes m2.6 |  |
| via2.size | 0.2 um | via2.1a | magic | Magic | yes | yes via2 width < 0.28um (via2.1a + 2 * via2.4) | - | yes | yes via2.1a_a |  |
| via2.space | 0.2 um | via2.2 | magic | Magic | yes | yes via2 spacing < 0.12um (via2.2 - 2 * via2.4) | - | yes | yes via2.2 |  |
| via2.enc_met2 | 0.04 um | via2.4 | magic | Magic | yes | yes Metal2 overlap of via2 < 0.045um in one direction (via2.4a - via2.4) | - | yes | yes via2.4 |  |
| via2.enc_met2_end | 0.085 um | via2.4a | magic | Magic | yes | yes Metal2 overlap of via2 < 0.045um in one direction (via2.4a - via2.4) | - | yes | yes via2.5 |  |
| met3.width | 0.3 um | met3.1 | magic | Magic | yes | yes Metal3 width < 0.3um (met3.1) | - | yes | yes m3.1 |  |
| met3.space | 0.3 um | met3.2 | magic | Magic | yes | yes Metal3 spacing < 0.3um (met3.2) | - | yes | yes m3.2 |  |
| met3.enc_via2 | 0.065 um | met3.4 | magic | Magic | yes | yes Metal3 overlap of via2 < 0.025um (met3.4) | - | yes | yes m3.4 |  |
| met3.area | 0.24 um2 | met3.6 | magic | Magic | yes | yes Metal3 minimum area < 0.24um^2 (met3.6) | - | yes | yes m3.6 |  |
| via3.size | 0.2 um | via3.1 | magic | Magic | yes | yes via3 width < 0.32um (via3.1 + 2 * via3.4) | - | yes | yes via3.1_a |  |
| via3.space | 0.2 um | via3.2 | magic | Magic | yes | yes via3 spacing < 0.08um (via3.2 - 2 * via3.4) | - | yes | yes via3.2 |  |
| via3.enc_met3 | 0.06 um | via3.4 | magic | Magic | yes | yes Metal3 overlap of via3 in one direction < 0.03um (via3.5 - via3.4) | - | yes | yes via3.4 |  |
| via3.enc_met3_end | 0.09 um | via3.5 | magic | Magic | yes | yes Metal3 overlap of via3 in one direction < 0.03um (via3.5 - via3.4) | - | yes | yes via3.5 |  |
| met4.width | 0.3 um | met4.1 | magic | Magic | yes | yes Metal4 width < 0.3um (met4.1) | - | yes | yes m4.1 |  |
| met4.space | 0.3 um | met4.2 | magic | Magic | yes | yes Metal4 spacing < 0.3um (met4.2) | - | yes | yes m4.2 |  |
| met4.enc_via3 | 0.065 um | met4.3 | magic | Magic | yes | yes Metal4 overlap of via3 < 0.005um (met4.3 - via3.4) | - | yes | yes m4.3 |  |
| met4.area | 0.24 um2 | met4.4a | magic | Magic | yes | yes Metal4 minimum area < 0.24um^2 (met4.4a) | - | yes | yes m4.4a |  |
| via4.size | 0.8 um | via4.1 | magic | Magic | yes | yes via4 width < 1.18um (via4.1 + 2 * via4.4) | - | yes | yes via4.1_a |  |
| via4.space | 0.8 um | via4.2 | magic | Magic | yes | yes via4 spacing < 0.42um (via4.2 - 2 * via4.4) | - | yes | yes via4.2 |  |
| via4.enc_met4 | 0.19 um | via4.4 | klayout | KLayout | yes | **no**  | - | yes | yes via4.4 |  |
| met5.width | 1.6 um | met5.1 | magic | Magic | yes | yes Metal5 width < 1.6um (met5.1) | - | yes | yes m5.1 |  |
| met5.space | 1.6 um | met5.2 | magic | Magic | yes | yes Metal5 spacing < 1.6um (met5.2) | - | yes | yes m5.2 |  |
| met5.enc_via4 | 0.31 um | met5.3 | magic | Magic | yes | yes Metal5 overlap of via4 < 0.12um (met5.3 - via4.4) | - | yes | yes m5.3 |  |
| met5.area | 4.0 um2 | met5.4 | magic | Magic | yes | yes Metal5 minimum area < 4um^2 (met5.4) | - | yes | yes m5.4 |  |
| licon.poly_space_pdiff | 0.235 um | licon.9 + psd.5a (licon.9) | magic | Magic | yes | yes poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a) | - / context: LU.3, nwell.4 | yes | **no**  | KLayout does not flag the under pattern |
| nsdm.enc_tap | 0.125 um | nsd.5b | magic | Magic | yes | yes P-Diffusion to N-tap spacing < 0.125um across butted junction (nsd.5b) | Diffusion spacing < 0.27um (diff/tap.3) | **no** | **no**  | expected at value: diff/tap.3, difftap.3; pattern butted_junction; KLayout does not flag the under pattern |
| psdm.enc_tap | 0.125 um | psd.5b | magic | Magic | yes | yes N-Diffusion to P-tap spacing < 0.125um across butted junction (psd.5b) | Diffusion spacing < 0.27um (diff/tap.3) | **no** | **no**  | expected at value: diff/tap.3, difftap.3; pattern butted_junction; KLayout does not flag the under pattern |
| npc.width | 0.27 um | npc.1 | klayout | KLayout | yes | **no**  | - | yes | yes npc.1 |  |
| npc.space | 0.27 um | npc.2 | klayout | KLayout | yes | **no**  | - | yes | yes npc.2 |  |
| difftap.space | 0.27 um | diff/tap.3 | magic | Magic | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - | yes | yes difftap.3 |  |

## Disagreements

The KLayout deck has no rule for the well/diff/poly-to-diff/licon-enclosure relations Magic checks (diff/tap.8-10, poly.4/5/7/8, licon.5a/5c/7/8/8a/9/11/14, diff/tap.2 device width, nsd/psd.5a/5b): for those the under pattern is flagged by Magic only. Magic has no implant, HVTP or NPC layer rules and does not check the met4 enclosure of via4 (klayout section above).

Magic quirk found: right after `load`, the first `select top cell; drc check` can miss errors (a 0.835 um nwell passed); checking twice per cell, and a prBoundary with margin around each pattern, make it reproducible. kitedge.checks.magic.drc has the single-check form.
