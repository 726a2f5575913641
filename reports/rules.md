# Rule table confirmation (`make rules`)

Measured: `time taskset -c 0,1 make rules JOBS=2` real 7.2 s (2 cores); `time make rules JOBS=2` on 8 cores real 10.6 s (first, cold); pytest tests/test_rules.py tests/test_rule_table.py -n 4: 17.6 s; confirm run itself 6.1 s with --jobs 2.

72/88 entries confirmed by Magic drc(full): clean of the rule at the value, flagged one grid step (0.005 um; area: long side one step shorter) into violation. Patterns: build/rules/patterns.gds (one cell per pattern), machine-readable result: build/rules/results.json.

Columns: *Magic clean@v* = no why text naming the rule at the value; *other@v* = any other Magic error of the at-value pattern (tap/latch-up rules nwell.4, LU.2, LU.3 are listed separately: a lone pattern has no taps); *KLayout clean@v* = the kit deck (feol, beol, offgrid) reports nothing at all in the at-value pattern; *KLayout flagged* = the under pattern shows a deck category the at-value pattern does not.

| entry | value | kit rule (Magic name) | Magic clean@v | Magic flagged@v-step (text) | other Magic errors @v | KLayout clean@v | KLayout flagged (category) | notes |
|---|---|---|---|---|---|---|---|---|
| nwell.width | 0.84 um | nwell.1 | yes | yes N-well width < 0.84um (nwell.1) | - | yes | yes nwell.1 |  |
| nwell.space | 1.27 um | nwell.2a | yes | yes N-well spacing < 1.27um (nwell.2a) | - | yes | yes nwell.2a |  |
| nwell.enc_pdiff | 0.18 um | diff/tap.8 | yes | yes N-well overlap of P-Diffusion < 0.18um (diff/tap.8) | - / context: LU.3, nwell.4 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| nwell.enc_ntap | 0.18 um | diff/tap.10 | yes | yes N-well overlap of N-tap < 0.18um (diff/tap.10) | - | yes | **no**  | Magic and KLayout disagree on the under pattern |
| nwell.space_ndiff | 0.34 um | diff/tap.9 | yes | yes N-Diffusion spacing to N-well < 0.34um (diff/tap.9) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| nwell.space_ptap | 0.13 um | diff/tap.11 | yes | **no**  | - | yes | **no**  | NOT CONFIRMED by Magic |
| diff.width | 0.15 um | diff/tap.1 | yes | yes Diffusion width < 0.15um (diff/tap.1) | - / context: LU.2 | yes | yes difftap.1_a |  |
| diff.space | 0.27 um | diff/tap.3 | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - / context: LU.2 | yes | yes difftap.3 |  |
| tap.width | 0.15 um | diff/tap.1 | yes | yes Diffusion width < 0.15um (diff/tap.1) | - | yes | yes difftap.1_c |  |
| tap.space_diff | 0.27 um | diff/tap.3 | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - | yes | yes difftap.3 |  |
| fet.w_min | 0.42 um | diff/tap.2 | yes | yes Transistor width < 0.42um (diff/tap.2) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| fet.w_min_stdcell | 0.36 um | diff/tap.2 | yes | yes Transistor in standard cell width < 0.36um (diff/tap.2) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| poly.width | 0.15 um | poly.1a | yes | yes poly width < 0.15um (poly.1a) | - | yes | yes poly.1a |  |
| poly.space | 0.21 um | poly.2 | yes | yes poly spacing < 0.21um (poly.2) | - | yes | yes poly.2 |  |
| poly.space_diff | 0.075 um | poly.4 | yes | yes poly spacing to Diffusion < 0.075um (poly.4) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| poly.space_tap | 0.055 um | poly.5 | yes | yes poly spacing to diffusion tap < 0.055um (poly.5) | - | yes | **no**  | Magic and KLayout disagree on the under pattern |
| poly.diff_ext | 0.25 um | poly.7 | yes | yes N-Diffusion overhang of nFET < 0.25um (poly.7) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| poly.endcap | 0.13 um | poly.8 | yes | yes poly overhang of transistor < 0.13um (poly.8) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.size | 0.17 um | licon.1 | yes | yes N-diffusion contact width < 0.17um (licon.1) | - / context: LU.2 | yes | yes licon.3 |  |
| licon.space | 0.17 um | licon.2 | yes | yes Diffusion contact spacing < 0.17um (licon.2) | - / context: LU.2 | yes | yes licon.2 |  |
| licon.enc_diff | 0.04 um | licon.5a | yes | yes N-diffusion overlap of N-diffusion contact < 0.04um (licon.5a) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.enc_diff_end | 0.06 um | licon.5c | yes | yes N-diffusion overlap of N-diffusion contact < 0.06um in one direction (licon.5c) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.enc_tap | 0.12 um | licon.7 | yes | yes P-tap overlap of P-tap contact < 0.12um in one direction (licon.7) | - | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.enc_poly | 0.05 um | licon.8 | yes | yes poly overlap of poly contact < 0.05um (licon.8) | - | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.enc_poly_end | 0.08 um | licon.8a | yes | yes poly overlap of poly contact < 0.08um in one direction (licon.8a) | - | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.space_gate | 0.055 um | licon.11 | yes | yes Diffusion contact to gate < 0.055um (licon.11) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| licon.poly_space_diff | 0.19 um | licon.14 | yes | yes poly contact spacing to diffusion < 0.19um (licon.14) | - / context: LU.2 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| npc.enc_polycont | 0.1 um | licon.15 | yes | **no**  | - | yes | **no**  | NOT CONFIRMED by Magic |
| nsdm.width | 0.38 um | nsd.1 | yes | **no**  | - | yes | yes nsdm.2 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| nsdm.space | 0.38 um | nsd.2 | yes | **no**  | - | yes | yes nsdm.1 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| nsdm.enc_diff | 0.125 um | nsd.5a | yes | **no**  | - / context: LU.2 | yes | **no**  | NOT CONFIRMED by Magic |
| psdm.width | 0.38 um | psd.1 | yes | **no**  | - | yes | yes psdm.2 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| psdm.space | 0.38 um | psd.2 | yes | **no**  | - | yes | yes psdm.1 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| psdm.enc_diff | 0.125 um | psd.5a | yes | **no**  | - / context: LU.3, nwell.4 | yes | **no**  | NOT CONFIRMED by Magic |
| hvtp.width | 0.38 um | hvtp.1 | yes | **no**  | - | yes | yes hvtp.1 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| hvtp.space | 0.38 um | hvtp.2 | yes | **no**  | - | yes | yes hvtp.2 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| hvtp.enc_gate | 0.18 um | hvtp.4 | yes | **no**  | - / context: LU.3, nwell.4 | yes | **no**  | NOT CONFIRMED by Magic |
| li.width | 0.17 um | li.1 | yes | yes Local interconnect width < 0.17um (li.1) | - | yes | yes li.1 |  |
| li.space | 0.17 um | li.3 | yes | yes Local interconnect spacing < 0.17um (li.3) | - | yes | yes li.3 |  |
| li.width_core | 0.17 um | li.1 | yes | yes Local interconnect width < 0.17um (li.1) | - | yes | yes li.1 |  |
| li.space_core | 0.17 um | li.3 | yes | yes Local interconnect spacing < 0.17um (li.3) | - | yes | yes li.3 |  |
| li.enc_licon_end | 0.08 um | li.5 | yes | yes Local interconnect overlap of diffusion contact < 0.08um in one direction (li.5) | - / context: LU.2 | yes | yes li.5 |  |
| li.area | 0.0561 um2 | li.6 | yes | yes Local interconnect minimum area < 0.0561um^2 (li.6) | - | yes | yes li.6 |  |
| mcon.size | 0.17 um | ct.1 (mcon.1) | yes | yes mcon.width < 0.17um (mcon.1) | - | yes | yes ct.1_a |  |
| mcon.space | 0.19 um | ct.2 (mcon.2) | yes | yes mcon.spacing < 0.19um (mcon.2) | - | yes | yes ct.2 |  |
| met1.width | 0.14 um | met1.1 | yes | yes Metal1 width < 0.14um (met1.1) | - | yes | yes m1.1 |  |
| met1.space | 0.14 um | met1.2 | yes | yes Metal1 spacing < 0.14um (met1.2) | - | yes | yes m1.2 |  |
| met1.enc_mcon | 0.03 um | met1.4 | yes | yes Metal1 overlap of local interconnect contact < 0.03um (met1.4) | - | yes | yes 791_m1.4 |  |
| met1.enc_mcon_end | 0.06 um | met1.5 | yes | yes Metal1 overlap of local interconnect contact < 0.06um in one direction (met1.5) | - | yes | yes m1.5 |  |
| met1.area | 0.083 um2 | met1.6 | yes | yes Metal1 minimum area < 0.083um^2 (met1.6) | - | yes | yes m1.6 |  |
| via.size | 0.15 um | via.1a | yes | yes Via1 width < 0.26um (via.1a + 2 * via.4a) | - | yes | yes via.1a_a |  |
| via.space | 0.17 um | via.2 | yes | yes Via1 spacing < 0.06um (via.2 - 2 * via.4a) | - | yes | yes via.2 |  |
| via.enc_met1 | 0.055 um | via.4a | yes | yes Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | - | yes | yes via.4a |  |
| via.enc_met1_end | 0.085 um | via.5a | yes | yes Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | - | yes | yes via.5a |  |
| met2.width | 0.14 um | met2.1 | yes | yes Metal2 width < 0.14um (met2.1) | - | yes | yes m2.1 |  |
| met2.space | 0.14 um | met2.2 | yes | yes Metal2 spacing < 0.14um (met2.2) | - | yes | yes m2.2 |  |
| met2.enc_via | 0.055 um | met2.4 | yes | yes Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | - | yes | yes m2.4 |  |
| met2.enc_via_end | 0.085 um | met2.5 | yes | yes Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | - | yes | yes m2.5 |  |
| met2.area | 0.0676 um2 | met2.6 | yes | yes Metal2 minimum area < 0.0676um^2 (met2.6) | - | yes | yes m2.6 |  |
| via2.size | 0.2 um | via2.1a | yes | yes via2 width < 0.28um (via2.1a + 2 * via2.4) | - | yes | yes via2.1a_a |  |
| via2.space | 0.2 um | via2.2 | yes | yes via2 spacing < 0.12um (via2.2 - 2 * via2.4) | - | yes | yes via2.2 |  |
| via2.enc_met2 | 0.04 um | via2.4 | yes | yes Metal2 overlap of via2 < 0.045um in one direction (via2.4a - via2.4) | - | yes | yes via2.4 |  |
| via2.enc_met2_end | 0.085 um | via2.4a | yes | yes Metal2 overlap of via2 < 0.045um in one direction (via2.4a - via2.4) | - | yes | yes via2.5 |  |
| met3.width | 0.3 um | met3.1 | yes | yes Metal3 width < 0.3um (met3.1) | - | yes | yes m3.1 |  |
| met3.space | 0.3 um | met3.2 | yes | yes Metal3 spacing < 0.3um (met3.2) | - | yes | yes m3.2 |  |
| met3.enc_via2 | 0.065 um | met3.4 | yes | yes Metal3 overlap of via2 < 0.025um (met3.4) | - | yes | yes m3.4 |  |
| met3.area | 0.24 um2 | met3.6 | yes | yes Metal3 minimum area < 0.24um^2 (met3.6) | - | yes | yes m3.6 |  |
| via3.size | 0.2 um | via3.1 | yes | yes via3 width < 0.32um (via3.1 + 2 * via3.4) | - | yes | yes via3.1_a |  |
| via3.space | 0.2 um | via3.2 | yes | yes via3 spacing < 0.08um (via3.2 - 2 * via3.4) | - | yes | yes via3.2 |  |
| via3.enc_met3 | 0.06 um | via3.4 | yes | yes Metal3 overlap of via3 in one direction < 0.03um (via3.5 - via3.4) | - | yes | yes via3.4 |  |
| via3.enc_met3_end | 0.09 um | via3.5 | yes | yes Metal3 overlap of via3 in one direction < 0.03um (via3.5 - via3.4) | - | yes | yes via3.5 |  |
| met4.width | 0.3 um | met4.1 | yes | yes Metal4 width < 0.3um (met4.1) | - | yes | yes m4.1 |  |
| met4.space | 0.3 um | met4.2 | yes | yes Metal4 spacing < 0.3um (met4.2) | - | yes | yes m4.2 |  |
| met4.enc_via3 | 0.065 um | met4.3 | yes | yes Metal4 overlap of via3 < 0.005um (met4.3 - via3.4) | - | yes | yes m4.3 |  |
| met4.area | 0.24 um2 | met4.4a | yes | yes Metal4 minimum area < 0.24um^2 (met4.4a) | - | yes | yes m4.4a |  |
| via4.size | 0.8 um | via4.1 | yes | yes via4 width < 1.18um (via4.1 + 2 * via4.4) | - | yes | yes via4.1_a |  |
| via4.space | 0.8 um | via4.2 | yes | yes via4 spacing < 0.42um (via4.2 - 2 * via4.4) | - | yes | yes via4.2 |  |
| via4.enc_met4 | 0.19 um | via4.4 | yes | **no**  | - | yes | yes via4.4 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| met5.width | 1.6 um | met5.1 | yes | yes Metal5 width < 1.6um (met5.1) | - | yes | yes m5.1 |  |
| met5.space | 1.6 um | met5.2 | yes | yes Metal5 spacing < 1.6um (met5.2) | - | yes | yes m5.2 |  |
| met5.enc_via4 | 0.31 um | met5.3 | yes | yes Metal5 overlap of via4 < 0.12um (met5.3 - via4.4) | - | yes | yes m5.3 |  |
| met5.area | 4.0 um2 | met5.4 | yes | yes Metal5 minimum area < 4um^2 (met5.4) | - | yes | yes m5.4 |  |
| licon.poly_space_pdiff | 0.235 um | licon.9 + psd.5a (licon.9) | yes | yes poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a) | - / context: LU.3, nwell.4 | yes | **no**  | Magic and KLayout disagree on the under pattern |
| nsdm.enc_tap | 0.125 um | nsd.5b | yes | **no**  | - | yes | **no**  | NOT CONFIRMED by Magic |
| psdm.enc_tap | 0.125 um | psd.5b | yes | **no**  | - | yes | **no**  | NOT CONFIRMED by Magic |
| npc.width | 0.27 um | npc.1 | yes | **no**  | - | yes | yes npc.1 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| npc.space | 0.27 um | npc.2 | yes | **no**  | - | yes | yes npc.2 | NOT CONFIRMED by Magic; Magic and KLayout disagree on the under pattern |
| difftap.space | 0.27 um | difftap.3 (KLayout deck (diff/tap.3) | yes | yes Diffusion spacing < 0.27um (diff/tap.3) | - | yes | yes difftap.3 |  |

## Not confirmed by Magic (the tests fail for these)

Magic has no check for them: nsdm/psdm/hvtp/npc are not drawn layers in Magic (its GDS writer generates them), via4's met4 enclosure is implied by Magic's via4 contact type (VIA4 grown 0.19), and a p-tap abutting an nwell is not flagged by diff/tap.11 in these patterns. Where the KLayout deck has the rule it is listed in the KLayout column. To resolve: move them to a separate table section enforced by the generators' argument checks (not done here: kitedge/primitives fet.py, tap.py, place.py read them through RULES and would break).

- nwell.space_ptap (diff/tap.11, 0.13 um): KLayout has no check either
- npc.enc_polycont (licon.15, 0.1 um): KLayout has no check either
- nsdm.width (nsd.1, 0.38 um): KLayout flags nsdm.2
- nsdm.space (nsd.2, 0.38 um): KLayout flags nsdm.1
- nsdm.enc_diff (nsd.5a, 0.125 um): KLayout has no check either
- psdm.width (psd.1, 0.38 um): KLayout flags psdm.2
- psdm.space (psd.2, 0.38 um): KLayout flags psdm.1
- psdm.enc_diff (psd.5a, 0.125 um): KLayout has no check either
- hvtp.width (hvtp.1, 0.38 um): KLayout flags hvtp.1
- hvtp.space (hvtp.2, 0.38 um): KLayout flags hvtp.2
- hvtp.enc_gate (hvtp.4, 0.18 um): KLayout has no check either
- via4.enc_met4 (via4.4, 0.19 um): KLayout flags via4.4
- nsdm.enc_tap (nsd.5b, 0.125 um): KLayout has no check either
- psdm.enc_tap (psd.5b, 0.125 um): KLayout has no check either
- npc.width (npc.1, 0.27 um): KLayout flags npc.1
- npc.space (npc.2, 0.27 um): KLayout flags npc.2

## Disagreements

The KLayout deck has no rule for the well/diff/poly-to-diff/licon-enclosure relations Magic checks (diff/tap.8-11, poly.4/5/7/8, licon.5a/5c/7/8/8a/9/11/14, diff/tap.2 device width): for those the under pattern is flagged by Magic only. No pattern is flagged by KLayout at value.

Magic quirk found: right after `load`, the first `select top cell; drc check` can miss errors (a 0.835 um nwell passed); checking twice per cell, and a prBoundary with margin around each pattern, make it reproducible. kitedge.checks.magic.drc has the single-check form.
