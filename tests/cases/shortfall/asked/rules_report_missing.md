# Rule table confirmation (`make rules`)

A report reduced to its two sections of entries Magic does not confirm, for the table
../asked/rules.yaml; it leaves out npc.enc_polycont, so it must not agree with that table.

## Confirmed by KLayout only (Magic cannot confirm these)

- nsdm.width (nsd.1, 0.38 um): KLayout `nsdm.2` clean@v yes, flagged@v-step yes. Magic cannot: Magic has no implant-layer width/spacing rule.

## Confirmed by sky130A.lydrc only (neither Magic nor sky130A_mr.drc checks these)

- none.
