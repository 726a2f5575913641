# Listed cases of the soft-error sweep: every strike that failed the criterion in the
# report run below (kitedge/checks/razor_seu.py, write_escapes). Written by that command;
# never edit by hand: `digest` covers the entries (load_escapes refuses a mismatch).
# tests/test_razor_seu.py re-runs every entry on the current cell.
command: python -m kitedge.checks.razor_seu --samples 2 --report reports/razor_seu.md --escapes tests/cases/seu/escapes.yaml
commit: 5d91e67
samples: 2
digest: 09507996d7f63a80
escapes:
- condition: tt_mm_025C_1v80
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4711
  n_at_reenable_v: 0.7706
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5211
  n_at_reenable_v: 1.2827
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4498
  n_at_reenable_v: 0.7602
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4998
  n_at_reenable_v: 1.2704
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.4915
  n_at_reenable_v: 0.6688
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.15]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4211
  n_at_reenable_v: 0.9185
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4711
  n_at_reenable_v: 0.7886
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4711
  n_at_reenable_v: 0.5931
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.5211
  n_at_reenable_v: 0.5825
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5211
  n_at_reenable_v: 0.1985
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.4735
  n_at_reenable_v: 0.6523
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.15]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3998
  n_at_reenable_v: 0.9292
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4498
  n_at_reenable_v: 0.7986
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4498
  n_at_reenable_v: 0.6046
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4998
  n_at_reenable_v: 0.5924
  why: n
  flipped: true
- condition: tt_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4998
  n_at_reenable_v: 0.2106
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.7484
  n_at_reenable_v: 0.706
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.7259
  n_at_reenable_v: 0.8683
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7977
  n_at_reenable_v: 1.1044
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.7977
  n_at_reenable_v: 1.7096
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.7131
  n_at_reenable_v: 0.7752
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.6842
  n_at_reenable_v: 0.8658
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7561
  n_at_reenable_v: 1.1146
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.7561
  n_at_reenable_v: 1.7145
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 10.0
  sweep: grid
  t_ns: 0.7484
  n_at_reenable_v: 0.8653
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.7484
  n_at_reenable_v: 0.5309
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7259
  n_at_reenable_v: 0.668
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 10.0
  sweep: fine
  t_ns: 0.7977
  n_at_reenable_v: 0.7884
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7977
  n_at_reenable_v: 0.2493
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 10.0
  sweep: grid
  t_ns: 0.7131
  n_at_reenable_v: 0.8512
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.7131
  n_at_reenable_v: 0.5038
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.6842
  n_at_reenable_v: 0.6308
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 10.0
  sweep: fine
  t_ns: 0.7561
  n_at_reenable_v: 0.7819
  why: n
  flipped: true
- condition: ss_mm_100C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7561
  n_at_reenable_v: 0.2573
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [before, 0.1]
  charge_fc: 50.0
  sweep: grid
  t_ns: 3.6755
  n_at_reenable_v: -0.0059
  why: e
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.8826
  n_at_reenable_v: 0.9582
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.8826
  n_at_reenable_v: 1.5468
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.8384
  n_at_reenable_v: 0.9503
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.8384
  n_at_reenable_v: 1.5382
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 10.0
  sweep: grid
  t_ns: 0.823
  n_at_reenable_v: 0.7615
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.823
  n_at_reenable_v: 0.5547
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.806
  n_at_reenable_v: 0.6355
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.806
  n_at_reenable_v: 0.5018
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 10.0
  sweep: fine
  t_ns: 0.8826
  n_at_reenable_v: 0.6968
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.8826
  n_at_reenable_v: 0.2344
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.8826
  n_at_reenable_v: -0.0189
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 10.0
  sweep: grid
  t_ns: 0.7855
  n_at_reenable_v: 0.7446
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.7855
  n_at_reenable_v: 0.5318
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.15]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.6852
  n_at_reenable_v: 0.8083
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 10.0
  sweep: fine
  t_ns: 0.7618
  n_at_reenable_v: 0.8226
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.7618
  n_at_reenable_v: 0.6246
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.7618
  n_at_reenable_v: 0.5277
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 10.0
  sweep: fine
  t_ns: 0.8384
  n_at_reenable_v: 0.6885
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.8384
  n_at_reenable_v: 0.2636
  why: n
  flipped: true
- condition: ss_mm_n40C_1v60
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.8384
  n_at_reenable_v: -0.0633
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3701
  n_at_reenable_v: 0.8598
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3582
  n_at_reenable_v: 0.8778
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.3521
  n_at_reenable_v: 0.8583
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.3311
  n_at_reenable_v: 0.9589
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3311
  n_at_reenable_v: 0.7582
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.3701
  n_at_reenable_v: 0.9093
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3701
  n_at_reenable_v: 0.5478
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.3421
  n_at_reenable_v: 0.8611
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.3191
  n_at_reenable_v: 0.9646
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3191
  n_at_reenable_v: 0.7634
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.3582
  n_at_reenable_v: 0.8835
  why: n
  flipped: true
- condition: ff_mm_n40C_1v95
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3582
  n_at_reenable_v: 0.5247
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4519
  n_at_reenable_v: 0.8739
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5009
  n_at_reenable_v: 1.3207
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4295
  n_at_reenable_v: 0.8724
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4784
  n_at_reenable_v: 1.3329
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.4736
  n_at_reenable_v: 0.6159
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.15]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.403
  n_at_reenable_v: 0.8774
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4519
  n_at_reenable_v: 0.7456
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4519
  n_at_reenable_v: 0.5536
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.5009
  n_at_reenable_v: 0.571
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5009
  n_at_reenable_v: 0.1924
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.4546
  n_at_reenable_v: 0.6044
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.15]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.3806
  n_at_reenable_v: 0.8923
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4295
  n_at_reenable_v: 0.7507
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4295
  n_at_reenable_v: 0.5647
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4784
  n_at_reenable_v: 0.5652
  why: n
  flipped: true
- condition: fs_mm_n40C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4784
  n_at_reenable_v: 0.1889
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5588
  n_at_reenable_v: 1.1726
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 0
  pol: 1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5392
  n_at_reenable_v: 1.1678
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.524
  n_at_reenable_v: 0.7161
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.5075
  n_at_reenable_v: 0.8132
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5075
  n_at_reenable_v: 0.6329
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.5588
  n_at_reenable_v: 0.5702
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 1
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5588
  n_at_reenable_v: 0.207
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [dclow, 0.85]
  charge_fc: 20.0
  sweep: grid
  t_ns: 0.5074
  n_at_reenable_v: 0.7081
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.4879
  n_at_reenable_v: 0.8192
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.1]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.4879
  n_at_reenable_v: 0.6454
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 20.0
  sweep: fine
  t_ns: 0.5392
  n_at_reenable_v: 0.5817
  why: n
  flipped: true
- condition: sf_mm_025C_1v80
  seed: 2
  state: 1
  pol: -1
  where: [en, -0.05]
  charge_fc: 30.0
  sweep: fine
  t_ns: 0.5392
  n_at_reenable_v: 0.2162
  why: n
  flipped: true
